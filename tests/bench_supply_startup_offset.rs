// ----------------------------------------------------------------------------
// bench_supply_startup_offset.rs   supply, start-up and offset benches checked
// ----------------------------------------------------------------------------

mod common;

use common::{buffer, ngspice_errors, resolve, run_ngspice as run_group};
use std::path::{Path, PathBuf};

fn run_ngspice(case: &str, text: &str) -> String {
    run_group("bench_supply_startup_offset", case, text)
}

fn run_bench(deck: &str, netlist: &Path, case: &str) -> String {
    run_ngspice(case, &common::wrapper(deck, netlist))
}

const SUPPLY_FRACTION: f64 = 0.01;
const SETTLE_FRACTION: f64 = 0.02;
const OFFSET_MV: f64 = 0.01;

const MID_LEVEL_V: f64 = 1.65;
const RAMP_90_US: f64 = 0.9;

// ----------------------------------------------------------------------------
// Decks and ngspice
// ----------------------------------------------------------------------------
fn standin(name: &str) -> PathBuf {
    resolve(&format!("tests/cases/{name}.spice"))
}
// ----------------------------------------------------------------------------
// Figures
// ----------------------------------------------------------------------------

fn figures(log: &str, name: &str) -> Result<Vec<f64>, String> {
    let mut values = Vec::new();
    for line in log.lines() {
        let Some((key, value)) = line.split_once('=') else {
            continue;
        };
        if key.trim() != name {
            continue;
        }
        let word = value.split_whitespace().next().unwrap_or("");
        match word.parse::<f64>() {
            Ok(number) if number.is_finite() => values.push(number),
            _ => return Err(format!("garbled figure line '{}'", line.trim())),
        }
    }
    Ok(values)
}

fn counted(log: &str, name: &str, count: usize) -> Result<Vec<f64>, String> {
    let values = figures(log, name)?;
    if values.len() == count {
        Ok(values)
    } else {
        Err(format!("{name} printed {} times, wanted {count}", values.len()))
    }
}

fn check_ratio(what: &str, value: f64, expected: f64, fraction: f64) -> Result<(), String> {
    if (value - expected).abs() <= fraction * expected.abs() {
        Ok(())
    } else {
        Err(format!(
            "{what}: {value}, expected {expected} within {}%",
            fraction * 100.0
        ))
    }
}

// ----------------------------------------------------------------------------
// Supply current by device
// ----------------------------------------------------------------------------

// One ngspice vector whose value, times sign, is a current out of the supply.
#[derive(Debug, PartialEq)]
struct Probe {
    vector: String,
    sign: f64,
}

// Kit devices with a drain, source or terminal on the supply port. A body
// alone on the supply carries only junction leakage and is left out. A device
// with no rule here fails the test rather than drop out of the sum.
fn supply_probes(netlist: &str, top: &str) -> Vec<Probe> {
    let mut lines: Vec<String> = Vec::new();
    for line in netlist.lines() {
        let line = line.trim();
        if let Some(rest) = line.strip_prefix('+') {
            if let Some(last) = lines.last_mut() {
                last.push(' ');
                last.push_str(rest);
            }
        } else if !line.is_empty() && !line.starts_with('*') {
            lines.push(line.to_string());
        }
    }

    let header = format!(".subckt {top} ");
    let start = lines
        .iter()
        .position(|line| line.to_lowercase().starts_with(&header))
        .unwrap_or_else(|| panic!("no .subckt {top} in the netlist"));
    let ports: Vec<String> = lines[start].split_whitespace().skip(2).map(str::to_lowercase).collect();
    let supply = ports
        .get(3)
        .unwrap_or_else(|| panic!("{top} has no fourth port (VDD)"))
        .clone();

    let mut probes = Vec::new();
    for line in &lines[start + 1..] {
        let lower = line.to_lowercase();
        if lower.starts_with(".ends") {
            break;
        }
        let words: Vec<&str> = lower.split_whitespace().collect();
        let name = words[0];
        let model_at = words.iter().position(|word| word.starts_with("sky130_fd_pr__"));
        let nodes: Vec<&str> = match model_at {
            Some(at) => words[1..at].to_vec(),
            None => words[1..]
                .iter()
                .take_while(|word| !word.contains('='))
                .copied()
                .collect(),
        };
        if !nodes.contains(&supply.as_str()) {
            continue;
        }
        let model = model_at
            .map(|at| words[at])
            .filter(|_| name.starts_with('x'))
            .unwrap_or_else(|| panic!("no supply current rule for '{line}'"));
        let on = |index: usize| nodes.get(index) == Some(&supply.as_str());

        if model.contains("fet_") {
            // ngspice gives id positive for both types in their normal direction
            let vector = format!("@m.xdut.{name}.m{model}[id]");
            let source_side = if model.contains("pfet") { 1.0 } else { -1.0 };
            match (on(0), on(2)) {
                (true, false) => probes.push(Probe {
                    vector,
                    sign: -source_side,
                }),
                (false, true) => probes.push(Probe {
                    vector,
                    sign: source_side,
                }),
                _ => {}
            }
        } else if model.contains("__res_") {
            // the head resistors carry the whole terminal current at DC
            if on(0) {
                probes.push(Probe {
                    vector: format!("@r.xdut.{name}.rend1[i]"),
                    sign: 1.0,
                });
            } else if on(1) {
                probes.push(Probe {
                    vector: format!("@r.xdut.{name}.rend2[i]"),
                    sign: -1.0,
                });
            }
        } else if model.contains("__diode_") {
            let vector = format!("@d.xdut.{name}.d{model}[id]");
            if on(0) {
                probes.push(Probe { vector, sign: 1.0 });
            } else if on(1) {
                probes.push(Probe { vector, sign: -1.0 });
            }
        } else if !model.contains("__cap_") {
            panic!("no supply current rule for '{line}'");
        }
    }
    probes
}

fn device_deck(netlist: &Path, probes: &[Probe]) -> String {
    let prints: String = probes.iter().map(|probe| format!("print {}\n", probe.vector)).collect();
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit folder");
    let header = kudzu_sizer::sizing::prediction::header(Path::new(&root), &kudzu_sizer::sizing::prediction::Corner::typical());
    format!(
        "* supply current by device at VDD/2, tt, 3.3 V, 27 C\n\
         {}\n\
         .include \"{}\"\n\
         vsup    vdd   0     3.3\n\
         vin     inp   0     {MID_LEVEL_V}\n\
         rload   out   inp   10k\n\
         cload   out   inp   20p\n\
         xdut    inp   out   out  vdd  0  dac_buffer\n\
         .control\n\
         set num_threads=1\n\
         op\n\
         print i(vsup)\n\
         {prints}\
         .endc\n\
         .end\n",
        header,
        netlist.display()
    )
}

// ----------------------------------------------------------------------------
// Buffer
// ----------------------------------------------------------------------------

#[test]
fn supply_at_mid_level_matches_sum_of_device_currents() {
    let netlist = buffer();
    let text = std::fs::read_to_string(&netlist).unwrap();
    let probes = supply_probes(&text, "dac_buffer");
    assert!(probes.len() >= 2, "only {} devices on the supply", probes.len());

    let (bench_log, device_log) = std::thread::scope(|scope| {
        let bench = scope.spawn(|| run_bench("supply.sp", &netlist, "supply_buffer"));
        let devices = scope.spawn(|| run_ngspice("supply_devices", &device_deck(&netlist, &probes)));
        (
            bench.join().expect("supply.sp did not run"),
            devices.join().expect("device deck did not run"),
        )
    });

    let iq = counted(&bench_log, "iq_ua", 3).unwrap_or_else(|e| panic!("supply.sp: {e}"));
    assert!(iq.iter().all(|value| *value > 0.0), "iq_ua {iq:?}");

    let mut total = 0.0;
    println!("{:<56} {:>10}", "device current out of VDD", "uA");
    for probe in &probes {
        let value = counted(&device_log, &probe.vector, 1).unwrap_or_else(|e| panic!("device deck: {e}"))[0];
        let current = 1e6 * probe.sign * value;
        println!("{:<56} {current:>10.4}", probe.vector);
        total += current;
    }
    let source = -1e6 * counted(&device_log, "i(vsup)", 1).unwrap()[0];
    println!(
        "{:<56} {total:>10.4}\n{:<56} {source:>10.4}\n{:<56} {:>10.4}",
        "sum", "i(vsup)", "iq_ua at VDD/2", iq[1]
    );

    check_ratio("supply source against the device list", source, total, SUPPLY_FRACTION)
        .unwrap_or_else(|e| panic!("the device list misses a supply path, {e}"));
    check_ratio("iq_ua at VDD/2 against the device sum", iq[1], total, SUPPLY_FRACTION)
        .unwrap_or_else(|e| panic!("{e}"));
}

#[test]
fn startup_on_the_buffer_prints_six_settling_times() {
    let log = run_bench("startup.sp", &buffer(), "startup_buffer");
    let settle = counted(&log, "settle_us", 6).unwrap_or_else(|e| panic!("startup.sp: {e}"));
    println!("settle_us {settle:?}");
    assert!(settle.iter().all(|value| *value >= 0.0), "settle_us {settle:?}");
}

#[test]
fn offset_on_the_buffer_prints_one_figure() {
    let log = run_bench("offset.sp", &buffer(), "offset_buffer");
    let offset = counted(&log, "offset_mv", 1).unwrap_or_else(|e| panic!("offset.sp: {e}"));
    println!("offset_mv {}", offset[0]);
}

// ----------------------------------------------------------------------------
// Stand-ins
// ----------------------------------------------------------------------------

fn startup_on(name: &str) -> Vec<f64> {
    let log = run_bench("startup.sp", &standin(name), name);
    figures(&log, "settle_us").unwrap_or_else(|e| panic!("{name}: {e}"))
}

#[test]
fn startup_counts_from_the_90_percent_point() {
    let expected = 5.0 * 100f64.ln();
    let settle = startup_on("standin_startup_tau");
    assert_eq!(settle.len(), 6, "settle_us {settle:?}");
    for (run, value) in settle.iter().enumerate() {
        check_ratio(&format!("settle_us of run {run}"), *value, expected, SETTLE_FRACTION)
            .unwrap_or_else(|e| panic!("{e}"));
    }
}

#[test]
fn startup_reads_the_last_excursion() {
    let expected = 28.5 - RAMP_90_US;
    let settle = startup_on("standin_startup_dip");
    assert_eq!(settle.len(), 6, "settle_us {settle:?}");
    for (run, value) in settle[..3].iter().enumerate() {
        check_ratio(&format!("settle_us of run {run}"), *value, expected, SETTLE_FRACTION)
            .unwrap_or_else(|e| panic!("{e}"));
    }
    assert_eq!(settle[3..], [0.0; 3], "settled before 90% of the 1 ms ramp");
}

#[test]
fn startup_prints_nothing_for_an_output_that_never_settles() {
    let settle = startup_on("standin_startup_stuck");
    assert!(settle.is_empty(), "settle_us {settle:?}");
}

#[test]
fn startup_shows_a_dead_bias_with_the_load_at_a_rail() {
    let settle = startup_on("standin_startup_dead");
    assert_eq!(settle, [0.0, 0.0], "only the two runs with the load at VDD/2 may print");
}

#[test]
fn offset_keeps_its_size_and_sign() {
    for (name, expected) in [("standin_offset_plus3", 3.0), ("standin_offset_minus2", -2.0)] {
        let log = run_bench("offset.sp", &standin(name), name);
        let offset = counted(&log, "offset_mv", 1).unwrap_or_else(|e| panic!("{name}: {e}"))[0];
        assert!(
            (offset - expected).abs() <= OFFSET_MV,
            "{name}: offset_mv {offset}, expected {expected}"
        );
    }
}

// ----------------------------------------------------------------------------
// Parsing and device rules
// ----------------------------------------------------------------------------

const SAMPLE: &str = "Circuit: * supply.sp at tt, 3.3 V, 27 C\n\
                      iq_ua = 9.734961e+01\n\
                      iq_ua = 1.120072e+02\n\
                      iq_ua = 1.374559e+02\n\
                      settle_us = 0.000000e+00\n";

#[test]
fn figures_are_read_in_order() {
    assert_eq!(counted(SAMPLE, "iq_ua", 3).unwrap(), [97.34961, 112.0072, 137.4559]);
    assert_eq!(counted(SAMPLE, "settle_us", 1).unwrap(), [0.0]);
}

#[test]
fn garbled_figure_line_fails() {
    for bad in ["iq_ua = 1.12e+0x", "iq_ua = nan", "iq_ua = failed", "iq_ua ="] {
        let log = SAMPLE.replacen("iq_ua = 1.120072e+02", bad, 1);
        assert_ne!(log, SAMPLE);
        assert!(counted(&log, "iq_ua", 3).unwrap_err().contains("garbled"), "{bad}");
    }
}

#[test]
fn missing_figure_line_fails() {
    let log = SAMPLE.replacen("iq_ua = 1.374559e+02\n", "", 1);
    assert_ne!(log, SAMPLE);
    assert!(counted(&log, "iq_ua", 3).unwrap_err().contains("printed 2 times"));
    assert!(counted(SAMPLE, "offset_mv", 1).unwrap_err().contains("printed 0 times"));
}

#[test]
#[should_panic(expected = "standin_startup_absent.spice not found")]
fn missing_netlist_fails_clearly() {
    standin("standin_startup_absent");
}

#[test]
fn ngspice_error_lines_are_caught() {
    let log = "iq_ua = 1.12e+02\nError: no such vector v(out)\nNote: Dynamic gmin stepping completed\n";
    assert_eq!(ngspice_errors(log), vec!["Error: no such vector v(out)"]);
    assert!(ngspice_errors("Warning: xdut.xdp1:pdiode: IKR too small - model effect disabled!\n").is_empty());
}

#[test]
fn supply_probes_follow_each_device_kind() {
    let netlist = "\
.subckt dac_buffer INP INN OUT VDD VSS
Xmp out g VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=2 m=4
Xmn VDD g s VSS sky130_fd_pr__nfet_g5v0d10v5 W=6
+ L=2
Xmw d g s VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=2
Xr1 a VDD VSS sky130_fd_pr__res_xhigh_po W=0.69 L=60
Xd1 a VDD sky130_fd_pr__diode_pd2nw_05v5 area=0.25 perim=2
Xc1 VDD a sky130_fd_pr__cap_mim_m3_1 W=20 L=20
.ends dac_buffer
";
    let probes = supply_probes(netlist, "dac_buffer");
    let expected = [
        ("@m.xdut.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]", 1.0),
        ("@m.xdut.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]", 1.0),
        ("@r.xdut.xr1.rend2[i]", -1.0),
        ("@d.xdut.xd1.dsky130_fd_pr__diode_pd2nw_05v5[id]", -1.0),
    ];
    let expected: Vec<Probe> = expected
        .iter()
        .map(|(vector, sign)| Probe {
            vector: vector.to_string(),
            sign: *sign,
        })
        .collect();
    assert_eq!(probes, expected);
}

#[test]
#[should_panic(expected = "no supply current rule")]
fn unknown_device_on_the_supply_fails() {
    supply_probes(
        ".subckt dac_buffer INP INN OUT VDD VSS\nRbig VDD a 1k\n.ends\n",
        "dac_buffer",
    );
}
