// ----------------------------------------------------------------------------
// loop_peaking.rs  loop bench on a loop that peaks past its first crossing
// ----------------------------------------------------------------------------

mod common;

use std::path::Path;

fn printed(log: &str, name: &str) -> Vec<f64> {
    log.lines()
        .filter_map(|l| l.split_once('='))
        .filter(|(key, _)| key.trim() == name)
        .filter_map(|(_, value)| value.split_whitespace().next()?.parse().ok())
        .collect()
}

// The margin at the first crossing is about 77 deg, so a bench that reads only
// that crossing passes an unstable loop. The least margin must show it.
#[test]
fn least_margin_over_every_crossing() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let bench = std::fs::read_to_string(root.join("benches/loop.sp")).unwrap();
    let body = kudzu_sizer::sizing::prediction::bench_body(&bench);
    let deck = format!("* loop bench on the peaking stand-in\n.param vdd = 3.3\n.include \"{}\"\n{body}\n", root.join("tests/cases/peaking_buffer.spice").display());
    let log = common::run_ngspice("loop_peaking", "standin", &deck);

    let ugb = printed(&log, "ugb_hz");
    let pm = printed(&log, "pm_deg");
    let gm = printed(&log, "gm_db");
    assert_eq!((ugb.len(), pm.len(), gm.len()), (3, 3, 3), "{log}");
    for level in 0..3 {
        assert!((ugb[level] - 8.73e6).abs() < 0.05e6, "first crossing {}", ugb[level]);
        assert!(pm[level] < 10.0, "least margin {} deg", pm[level]);
        assert!(gm[level] < 0.0, "gain margin {} dB", gm[level]);
    }
}
