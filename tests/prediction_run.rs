// ----------------------------------------------------------------------------
// prediction_run.rs  prediction check on runs that must fail
// ----------------------------------------------------------------------------

use std::path::Path;

use kudzu_sizer::sizing::prediction::{simulate, Corner, Decks};

fn decks() -> Decks {
    Decks { loop_deck: "benches/loop.sp".into(), op_deck: "checks/prediction_op.sp".into(), supply_deck: "benches/supply.sp".into() }
}

#[test]
fn failed_ngspice_run_fails_the_check() {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("prediction_broken");
    let err = simulate(Path::new("tests/cases/broken_buffer.spice"), &decks(), &folder, &Corner::typical(), &Corner::typical(), 1).unwrap_err();
    assert!(err.contains("ngspice failed"), "{err}");
}

#[test]
fn missing_netlist_fails_the_check() {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("prediction_missing");
    let err = simulate(Path::new("tests/cases/no_such_buffer.spice"), &decks(), &folder, &Corner::typical(), &Corner::typical(), 1).unwrap_err();
    assert!(err.contains("no_such_buffer.spice"), "{err}");
}
