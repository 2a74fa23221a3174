// ----------------------------------------------------------------------------
// guard_ring.rs    the guard-ring check on its cases
// ----------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;

use kudzu_sizer::kit::Layer;
use kudzu_sizer::layout::geometry::{Cell, Rect};
use kudzu_sizer::layout::{tiles, views};
use kudzu_sizer::sizing::design;

const CASES: &str = "tests/cases/guard_ring";

fn layer(name: &str) -> Layer {
    match name {
        "nwell" => Layer::Nwell,
        "diff" => Layer::Diff,
        "tap" => Layer::Tap,
        "poly" => Layer::Poly,
        "hvi" => Layer::Hvi,
        "nsdm" => Layer::Nsdm,
        "psdm" => Layer::Psdm,
        "licon" => Layer::Licon,
        "li1" => Layer::Li1,
        "mcon" => Layer::Mcon,
        "met1" => Layer::Met1,
        "via" => Layer::Via,
        "met2" => Layer::Met2,
        other => panic!("unknown layer {other}"),
    }
}

fn numbers(words: &[&str]) -> Rect {
    let n: Vec<i64> = words.iter().map(|w| w.parse().unwrap()).collect();
    Rect::new(n[0], n[1], n[2], n[3])
}

// a case's shapes written as a one-cell GDS
fn case_gds(name: &str) -> PathBuf {
    let text = std::fs::read_to_string(Path::new(CASES).join(format!("{name}.shapes"))).unwrap();
    let mut cell = Cell::new("case");
    for line in text.lines().filter(|l| !l.starts_with('#') && !l.trim().is_empty()) {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words[0] {
            "label" => cell.pin(words[1], layer(words[2]), numbers(&words[3..7])),
            other => cell.add(layer(other), numbers(&words[1..5])),
        }
    }
    let all = cell.shapes.iter().map(|s| s.rect).chain(cell.pins.iter().map(|p| p.rect));
    cell.boundary = all.reduce(|a, b| a.union(&b)).unwrap();
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("guard_{name}.gds"));
    std::fs::write(&path, views::gds_bytes(&cell).unwrap()).unwrap();
    path
}

fn check(path: &Path) -> (bool, String) {
    let python = std::env::var("PYTHON_EXE").expect("PYTHON_EXE names the Python with the klayout module");
    let output = Command::new(python).arg("checks/guard_ring.py").arg(path).output().unwrap();
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    (output.status.success(), text)
}

#[test]
fn a_closed_ring_on_vss_passes() {
    let (passed, text) = check(&case_gds("clean"));
    assert!(passed, "{text}");
    assert!(text.contains("GUARD RING PASS") && text.contains("net       VSS"), "{text}");
    assert!(text.contains("width     left 0.600 um, right 0.600 um, bottom 0.600 um, top 0.600 um"), "{text}");
}

// the outer ring is found whichever ring the GDS holds first, and a marker
// layer may reach 2 um past the ring, no further
#[test]
fn ring_order_and_marker_reach() {
    for case in ["nested_first", "nested_last", "marker_near"] {
        let (passed, text) = check(&case_gds(case));
        assert!(passed && text.contains("ring      (0.000, 0.000) to (20.000, 20.000) um"), "{case}:\n{text}");
    }
    let (passed, text) = check(&case_gds("marker_far"));
    assert!(!passed && text.contains("lie beyond the ring"), "{text}");
}

#[test]
fn each_broken_ring_fails() {
    for (case, says) in [
        ("gap", "has a gap of at most 0.010 um"),
        ("other_net", "the ring reaches no VSS pin"),
        ("tile_rings_only", "lie outside the ring's opening"),
        ("outside", "shapes on 68/20 lie outside the ring's opening"),
    ] {
        let (passed, text) = check(&case_gds(case));
        assert!(!passed, "{case} passed:\n{text}");
        assert!(text.contains("GUARD RING FAIL") && text.contains(says), "{case}:\n{text}");
    }
}

#[test]
fn a_missing_or_garbled_gds_fails() {
    let (passed, text) = check(Path::new("tests/cases/guard_ring/no_such_block.gds"));
    assert!(!passed && text.contains("cannot read the GDS"), "{text}");

    let garbled = Path::new(env!("CARGO_TARGET_TMPDIR")).join("guard_garbled.gds");
    std::fs::write(&garbled, b"this is not a GDS stream\n").unwrap();
    let (passed, text) = check(&garbled);
    assert!(!passed && text.contains("cannot read the GDS"), "{text}");
}

// The ring as the compiler drew it, against what the check reads back from
// the GDS of the whole buffer
#[test]
fn the_buffers_ring_reads_back_as_drawn() {
    let sized = design::load_tiles(Path::new("tests/cases/sizes_tiles.toml")).unwrap();
    let whole = tiles::build_top(&tiles::build(&sized).unwrap()).unwrap();
    let (outer, inner) = whole.top.ring.expect("the top cell has no guard ring");
    let area = (outer.width() * outer.height() - inner.width() * inner.height()) as f64 * 1e-6;
    let perimeter = 2.0 * (outer.width() + outer.height() + inner.width() + inner.height()) as f64 * 1e-3;

    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join("guard_buffer.gds");
    std::fs::write(&path, &whole.gds).unwrap();
    let (passed, text) = check(&path);
    assert!(passed, "{text}");
    let line = text.lines().find(|l| l.starts_with("area")).expect("no area line");
    let figures: Vec<f64> = line.split_whitespace().filter_map(|w| w.trim_end_matches(',').parse().ok()).collect();
    assert_eq!(figures.len(), 2, "{line}");
    assert!((figures[0] - area).abs() < 1e-3, "area {} read, {area} drawn", figures[0]);
    assert!((figures[1] - perimeter).abs() < 1e-3, "perimeter {} read, {perimeter} drawn", figures[1]);
}
