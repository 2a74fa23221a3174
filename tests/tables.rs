// ----------------------------------------------------------------------------
// tables.rs        gm/ID tables against ngspice, lookups and bad files
// ----------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;

use kudzu_sizer::gmid::tables::{Quantity, Table, QUANTITIES};

const CASES: &str = "tests/cases/tables";

fn small(device: &str) -> Table {
    Table::load(&Path::new(CASES).join(format!("{device}_tt_27.tbl"))).unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn index_of(axis: &[f64], value: f64) -> usize {
    axis.iter().position(|a| (a - value).abs() < 1e-9).unwrap()
}

// ----------------------------------------------------------------------------
// Direct operating point
// ----------------------------------------------------------------------------

// Biases are source-referred magnitudes; the PMOS is driven with them turned over.
fn ngspice_op(device: &str, length: f64, vsb: f64, vds: f64, vgs: f64) -> Vec<(Quantity, f64)> {
    let kit = Path::new(&std::env::var("PDK_ROOT").expect("PDK_ROOT")).join("sky130A/libs.tech/combined/sky130.lib.spice");
    let sign = if device.starts_with('p') { -1.0 } else { 1.0 };
    let instance = format!("@m.x1.msky130_fd_pr__{device}");
    let prints: Vec<String> = QUANTITIES.iter().map(|q| format!("print {instance}[{}]", q.spice_name())).collect();
    let deck = format!(
        "direct operating point\n.lib \"{}\" tt\n.temp 27\nvd d 0 {}\nvg g 0 {}\nvs s 0 0\nvb b 0 {}\n\
         x1 d g s b sky130_fd_pr__{device} l={length} w=6\n.control\nset num_threads=1\nop\n{}\n.endc\n.end\n",
        kit.display(),
        sign * vds,
        sign * vgs,
        -sign * vsb,
        prints.join("\n")
    );
    let folder = scratch(&format!("op_{device}"));
    std::fs::write(folder.join("op.sp"), deck).unwrap();
    let output = Command::new("ngspice").args(["-b", "op.sp"]).current_dir(&folder).output().expect("ngspice runs");
    assert!(output.status.success(), "ngspice failed: {}", String::from_utf8_lossy(&output.stderr));
    let text = String::from_utf8_lossy(&output.stdout).to_string();

    QUANTITIES
        .iter()
        .map(|q| {
            let key = format!("{instance}[{}] = ", q.spice_name());
            let line = text.lines().find(|l| l.trim_start().starts_with(&key)).unwrap_or_else(|| panic!("no {key} in\n{text}"));
            let raw: f64 = line.split('=').nth(1).unwrap().trim().parse().unwrap();
            let value = match q {
                Quantity::Id | Quantity::Vth | Quantity::Vdsat => raw.abs(),
                Quantity::Cgd => -raw,
                _ => raw,
            };
            (*q, if q.per_width() { value / 6.0 } else { value })
        })
        .collect()
}

fn compare_with_ngspice(device: &str, length: f64, vsb: f64, vds: f64, vgs: f64) {
    let table = small(device);
    let index = [
        index_of(&table.axes[0], length),
        index_of(&table.axes[1], vsb),
        index_of(&table.axes[2], vds),
        index_of(&table.axes[3], vgs),
    ];
    for (quantity, direct) in ngspice_op(device, length, vsb, vds, vgs) {
        let stored = table.at_index(quantity, index);
        let looked_up = table.value(quantity, length, vsb, vds, vgs).unwrap();
        assert!(direct.abs() > 0.0, "{device} {quantity:?} is zero at the test point");
        for (what, value) in [("stored", stored), ("looked up", looked_up)] {
            let error = (value - direct).abs() / direct.abs();
            assert!(error < 0.02, "{device} {quantity:?}: {what} {value:e} against ngspice {direct:e}");
        }
    }
}

#[test]
fn nfet_table_matches_a_direct_operating_point() {
    compare_with_ngspice("nfet_g5v0d10v5", 0.65, 2.0, 1.6, 1.5);
}

#[test]
fn pfet_table_matches_a_direct_operating_point() {
    compare_with_ngspice("pfet_g5v0d10v5", 2.0, 2.4, 1.7, 1.8);
}

// ----------------------------------------------------------------------------
// Lookups of the first design review
// ----------------------------------------------------------------------------

#[test]
fn pair_lookup_at_vsb_2v2_succeeds() {
    let nfet = small("nfet_g5v0d10v5");
    let point = nfet.by_gm_id(15.0, 2.0, 1.6, 2.2).unwrap();
    assert!((point.gm_id - 15.0).abs() < 0.15, "{point:?}");
    assert!(point.vgs > point.vth - 0.3 && point.vgs < 3.6, "{point:?}");
    assert!(point.id_w > 0.0 && point.gm_gds > 1.0 && point.ft_hz > 0.0);
    assert!(nfet.value(Quantity::Gm, 2.0, 2.2, 1.6, 1.6).is_ok());
}

#[test]
fn servo_lookup_at_vds_50mv_succeeds() {
    let nfet = small("nfet_g5v0d10v5");
    let gds = nfet.value(Quantity::Gds, 0.65, 0.0, 0.05, 2.5).unwrap();
    assert!(gds > 0.0);
    assert!(nfet.by_gm_id(5.0, 0.65, 0.05, 0.0).is_ok());
}

#[test]
fn vsb_3v7_is_refused_with_axis_and_value() {
    let nfet = small("nfet_g5v0d10v5");
    let err = nfet.value(Quantity::Gm, 2.0, 3.7, 1.6, 1.5).unwrap_err().to_string();
    assert!(err.contains("VSB = 3.7 V"), "{err}");
    assert!(nfet.value(Quantity::Gm, 2.0, 3.6, 1.6, 1.5).is_ok());
    let err = nfet.by_gm_id(15.0, 2.0, 1.6, 3.7).unwrap_err().to_string();
    assert!(err.contains("VSB = 3.7 V"), "{err}");
}

#[test]
fn gm_id_out_of_reach_is_refused() {
    let pfet = small("pfet_g5v0d10v5");
    let greatest = pfet.axes[3]
        .iter()
        .filter_map(|&vgs| {
            let id = pfet.value(Quantity::Id, 2.0, 0.0, 1.6, vgs).unwrap();
            let gm = pfet.value(Quantity::Gm, 2.0, 0.0, 1.6, vgs).unwrap();
            (id > 0.0).then(|| gm / id)
        })
        .fold(0.0, f64::max);
    let err = pfet.by_gm_id(greatest * 1.01, 2.0, 1.6, 0.0).unwrap_err().to_string();
    assert!(err.contains("above the table's greatest"), "{err}");
    assert!(pfet.by_gm_id(greatest * 0.99, 2.0, 1.6, 0.0).is_ok());
    let id = pfet.value(Quantity::Id, 2.0, 0.0, 1.6, 3.6).unwrap();
    let gm = pfet.value(Quantity::Gm, 2.0, 0.0, 1.6, 3.6).unwrap();
    let least = gm / id;
    let err = pfet.by_gm_id(least * 0.99, 2.0, 1.6, 0.0).unwrap_err().to_string();
    assert!(err.contains("least"), "{err}");
    assert!(pfet.by_gm_id(least * 1.01, 2.0, 1.6, 0.0).is_ok());
}

// ----------------------------------------------------------------------------
// Bad files
// ----------------------------------------------------------------------------

#[test]
fn missing_truncated_and_garbled_tables_fail() {
    let folder = scratch("bad_tables");
    let good = std::fs::read(Path::new(CASES).join("nfet_g5v0d10v5_tt_27.tbl")).unwrap();

    let missing = folder.join("missing.tbl");
    let err = Table::load(&missing).unwrap_err().to_string();
    assert!(err.contains("missing.tbl") && err.contains("cannot read"), "{err}");

    let truncated = folder.join("truncated.tbl");
    std::fs::write(&truncated, &good[..good.len() - 100]).unwrap();
    let err = Table::load(&truncated).unwrap_err().to_string();
    assert!(err.contains("truncated.tbl") && err.contains("truncated"), "{err}");

    let text = String::from_utf8_lossy(&good[..600]).to_string();
    let garbled = folder.join("garbled.tbl");
    let mut bytes = good.clone();
    let at = text.find("axis VDS 0.025").unwrap() + "axis VDS ".len();
    bytes[at..at + 5].copy_from_slice(b"0.0x5");
    std::fs::write(&garbled, &bytes).unwrap();
    let err = Table::load(&garbled).unwrap_err().to_string();
    assert!(err.contains("garbled.tbl") && err.contains("0.0x5"), "{err}");

    let header_only = folder.join("header_only.tbl");
    std::fs::write(&header_only, b"kudzu-table 1\ngenerated by this test\n").unwrap();
    let err = Table::load(&header_only).unwrap_err().to_string();
    assert!(err.contains("header_only.tbl"), "{err}");

    let mut poisoned = good.clone();
    let data_start = good.len() - Table::load(&Path::new(CASES).join("nfet_g5v0d10v5_tt_27.tbl")).unwrap().data.len() * 4;
    poisoned[data_start..data_start + 4].copy_from_slice(&f32::NAN.to_le_bytes());
    let nan = folder.join("nan.tbl");
    std::fs::write(&nan, &poisoned).unwrap();
    let err = Table::load(&nan).unwrap_err().to_string();
    assert!(err.contains("nan.tbl") && err.contains("not finite"), "{err}");
}

// ----------------------------------------------------------------------------
// Generator
// ----------------------------------------------------------------------------

#[test]
fn small_tables_are_reproduced_byte_for_byte() {
    let folder = scratch("small_tables");
    let status = Command::new(env!("CARGO_BIN_EXE_kudzu-sizer"))
        .args(["tables", folder.to_str().unwrap(), "--small", "--jobs", "2"])
        .status()
        .unwrap();
    assert!(status.success());
    for device in ["nfet_g5v0d10v5", "pfet_g5v0d10v5"] {
        let name = format!("{device}_tt_27.tbl");
        let fresh = std::fs::read(folder.join(&name)).unwrap();
        let committed = std::fs::read(Path::new(CASES).join(&name)).unwrap();
        assert!(fresh == committed, "{name} differs from a fresh run");
    }
}

#[test]
fn a_broken_sweep_deck_fails_the_run() {
    let folder = scratch("broken_deck");
    let deck = folder.join("broken.sp");
    let text = std::fs::read_to_string("benches/table_sweep.sp").unwrap().replace("{vsbs}", "0 9");
    std::fs::write(&deck, text).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_kudzu-sizer"))
        .args(["tables", folder.join("out").to_str().unwrap(), "--small", "--deck", deck.to_str().unwrap()])
        .output()
        .unwrap();
    assert!(!output.status.success());
    let err = String::from_utf8_lossy(&output.stderr);
    assert!(err.contains("{vsbs}"), "{err}");
}
