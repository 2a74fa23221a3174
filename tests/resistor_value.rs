// ----------------------------------------------------------------------------
// resistor_value.rs  a drawn unit string against ngspice
// ----------------------------------------------------------------------------

mod common;

use std::path::Path;

use kudzu_sizer::sizing::prediction::{header, Corner};
use kudzu_sizer::sizing::strings;

// rb of the buffer as drawn, 13 units of 0.69 by 13.345 um
const WIDTH: f64 = 0.69;
const LENGTH: f64 = 13.345;
const UNITS: u32 = 13;
// 10 mV keeps the model's voltage terms out; 0.82 V is rb's bias at tt
const LEVELS: [f64; 2] = [0.01, 0.82];

// The string as the tile draws it, or the one body of the buffer's netlist
fn ngspice_ohms(one_body: bool) -> Vec<f64> {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit folder");
    let lines = if one_body {
        let length = strings::equivalent_length(WIDTH, LENGTH, UNITS);
        format!("Xrb nr VSS VSS sky130_fd_pr__res_xhigh_po W={WIDTH} L={length:.4}\n")
    } else {
        strings::spice_lines("rb", ["nr", "VSS"], "VSS", WIDTH, LENGTH, UNITS)
    };
    let levels: Vec<String> = LEVELS.iter().map(|l| l.to_string()).collect();
    let deck = format!(
        "* rb as its drawn units at tt, 27 C\n{}\n.subckt rb_string nr VSS\n{lines}.ends rb_string\n\
         vnr nr 0 dc 0\nxrb nr 0 rb_string\n.control\nset num_threads=1\nforeach level {}\n  alter vnr dc = $level\n  op\n  \
         let ohms = $level / (-i(vnr))\n  print ohms\nend\n.endc\n.end\n",
        header(Path::new(&root), &Corner::typical()),
        levels.join(" ")
    );
    let log = common::run_ngspice("resistor_value", if one_body { "one_body" } else { "string" }, &deck);
    log.lines()
        .filter_map(|l| l.trim().strip_prefix("ohms = "))
        .map(|v| v.trim().parse::<f64>().unwrap())
        .collect()
}

#[test]
fn drawn_string_meets_ngspice() {
    let hand = strings::string_value(WIDTH, LENGTH, UNITS);
    for (one_body, what) in [(false, "13 units"), (true, "one body")] {
        let simulated = ngspice_ohms(one_body);
        assert_eq!(simulated.len(), LEVELS.len(), "{simulated:?}");
        for (level, ohms) in LEVELS.iter().zip(&simulated) {
            println!("rb as {what} at {level} V: hand {hand:.1} ohm, ngspice {ohms:.1} ohm, {:+.3}%", 100.0 * (ohms / hand - 1.0));
        }
        assert!((simulated[0] / hand - 1.0).abs() < 1e-3, "{what}: {hand} against {}", simulated[0]);
        assert!((simulated[1] / hand - 1.0).abs() < 1e-2, "{what}: {hand} against {}", simulated[1]);
    }
}
