// ----------------------------------------------------------------------------
// resistor_tile.rs  resistor tile views and the resistor string check
// ----------------------------------------------------------------------------

mod common;

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::process::Command;

use kudzu_sizer::layout::resistor_check::{self, Outcome, TOLERANCE};
use kudzu_sizer::layout::{own_rules, resistors, tiles};
use kudzu_sizer::sizing::design;

const SIZER: &str = env!("CARGO_BIN_EXE_kudzu-sizer");

fn case(name: &str) -> PathBuf {
    Path::new("tests/cases/resistors").join(format!("{name}.spice"))
}

fn run(extracted: &str) -> Result<Outcome, String> {
    let drawn = resistor_check::read(&case(extracted))?;
    let wanted = resistor_check::read(&case("schematic"))?;
    resistor_check::check(&drawn, &wanted, TOLERANCE)
}

fn faults(extracted: &str) -> Vec<String> {
    run(extracted).unwrap().faults
}

// ----------------------------------------------------------------------------
// Check cases
// ----------------------------------------------------------------------------

#[test]
fn clean_tile_passes() {
    let outcome = run("extracted_clean").unwrap();
    assert!(outcome.faults.is_empty(), "{:?}", outcome.faults);
    let table = outcome.lines.join("\n");
    for (name, ends, units) in [("ra", "x - VSS", 3), ("rb", "VDD - x", 2), ("rc", "VDD - y", 1)] {
        let line = outcome.lines.iter().find(|l| l.starts_with(name)).unwrap_or_else(|| panic!("{table}"));
        assert!(line.contains(ends) && line.contains(&format!(" {units} ")), "{line}");
    }
    assert!(table.contains("2 dummy units"), "{table}");
}

#[test]
fn one_unit_short_fails() {
    assert_eq!(faults("extracted_unit_short"), vec!["ra: 2 units in series in the layout, 3 in the schematic"]);
}

#[test]
fn unit_of_the_wrong_width_fails() {
    let found = faults("extracted_wrong_width");
    assert_eq!(found.len(), 1, "{found:?}");
    assert!(found[0].starts_with("rb: width 0.350 um in unit X5 of the layout, 0.690 um in the schematic"), "{found:?}");
}

#[test]
fn length_just_past_fails_and_just_inside_passes() {
    let found = faults("extracted_length_past");
    assert_eq!(found.len(), 1, "{found:?}");
    assert!(found[0].starts_with("ra: unit length 13.479 um in unit X2 of the layout, 13.345 um in the schematic (1.00% apart)"), "{found:?}");
    assert!(faults("extracted_length_inside").is_empty());
}

#[test]
fn long_unit_is_found_first_or_last() {
    let text = std::fs::read_to_string(case("extracted_length_past")).unwrap();
    let wanted = resistor_check::read(&case("schematic")).unwrap();
    let (units, rest): (Vec<&str>, Vec<&str>) = text.lines().partition(|l| l.starts_with('X'));
    for order in [units.clone(), units.iter().rev().copied().collect()] {
        let mut lines = rest[..rest.len() - 3].to_vec();
        lines.extend(order);
        lines.extend(&rest[rest.len() - 3..]);
        let drawn = resistor_check::parse(&lines.join("\n"), "reordered").unwrap();
        let outcome = resistor_check::check(&drawn, &wanted, TOLERANCE).unwrap();
        assert_eq!(outcome.faults.len(), 1, "{:?}", outcome.faults);
        assert!(outcome.faults[0].contains("13.479 um in unit X2"), "{:?}", outcome.faults);
    }
}

#[test]
fn missing_file_fails() {
    let message = run("absent").err().unwrap();
    assert!(message.contains("cannot read") && message.contains("absent.spice"), "{message}");
}

#[test]
fn garbled_line_fails() {
    let message = run("extracted_garbled").err().unwrap();
    assert!(message.contains("extracted_garbled.spice:8:") && message.contains("parameter 'l' is not a number"), "{message}");
}

#[test]
fn schematic_resistor_without_string_fails() {
    assert_eq!(faults("extracted_no_string"), vec!["rc: no string of units between VDD and y in the extracted netlist"]);
}

#[test]
fn command_passes_and_fails_with_its_check() {
    let schematic = case("schematic");
    let clean = Command::new(SIZER).args(["check-resistors", case("extracted_clean").to_str().unwrap(), schematic.to_str().unwrap()]).output().unwrap();
    assert!(clean.status.success());
    assert!(String::from_utf8_lossy(&clean.stdout).contains("rc       VDD - y"));
    let short = Command::new(SIZER).args(["check-resistors", case("extracted_unit_short").to_str().unwrap(), schematic.to_str().unwrap()]).output().unwrap();
    assert!(!short.status.success());
    assert!(String::from_utf8_lossy(&short.stdout).contains("fail ra: 2 units in series"));
    let absent = Command::new(SIZER).args(["check-resistors", case("absent").to_str().unwrap(), schematic.to_str().unwrap()]).output().unwrap();
    assert!(!absent.status.success());
}

// ----------------------------------------------------------------------------
// Tile views
// ----------------------------------------------------------------------------

fn views() -> Vec<tiles::TileViews> {
    let tiles = design::load_tiles(Path::new("tests/cases/sizes_resistors.toml")).unwrap();
    assert!(tiles.iter().all(|t| matches!(t, design::Tile::Resistors(_))));
    tiles::build(&tiles).unwrap()
}

#[test]
fn gds_holds_the_resistor_stack_and_port_labels() {
    let views = views();
    assert_eq!(views.len(), 1);
    let (layers, placed) = common::gds_layers_and_labels(&views[0].name, &views[0].gds);
    assert!(placed.iter().all(|(_, layer, kind)| (*layer, *kind) == (69, 5)), "{placed:?}");
    let labels: BTreeSet<String> = placed.into_iter().map(|(text, _, _)| text).collect();
    assert_eq!(labels, BTreeSet::from(["x".to_string(), "VDD".into(), "y".into(), "VSS".into()]));
    for layer in [(66, 20), (66, 13), (79, 20), (94, 20), (95, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (65, 44), (75, 20), (235, 4)] {
        assert!(layers.contains(&layer), "no {layer:?}");
    }
    assert!(!layers.contains(&(86, 20)), "rpm marks res_high_po, not res_xhigh_po");
}

#[test]
fn netlist_lists_the_units_by_the_buffer_names() {
    let views = views();
    let spice = &views[0].spice;
    assert!(spice.contains(".subckt resistors x VDD y VSS"), "{spice}");
    assert!(spice.contains("Xra_1 x ra_1 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=13.345"));
    assert!(spice.contains("Xra_3 ra_2 VSS VSS sky130_fd_pr__res_xhigh_po W=0.69 L=13.345"));
    assert!(spice.contains("Xrc_1 VDD y VSS sky130_fd_pr__res_xhigh_po W=0.69 L=13.345"));
    // the tile's own netlist reads back as the schematic of the check
    let read = resistor_check::parse(spice, "tile").unwrap();
    assert_eq!(read.units.len(), 6);
}

#[test]
fn lef_reads_back_with_pins_on_met2() {
    let view = &views()[0];
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join("resistors.lef");
    std::fs::write(&path, &view.lef).unwrap();
    let library = lef21::LefLibrary::open(&path).unwrap();
    let m = &library.macros[0];
    assert_eq!(m.pins.len(), 4);
    for pin in &m.pins {
        let layers: Vec<&str> = pin.ports.iter().flat_map(|p| p.layers.iter().map(|l| l.layer_name.as_str())).collect();
        assert_eq!(layers, vec!["met2"], "pin {}", pin.name);
    }
}

#[test]
fn tile_keeps_the_unchecked_rules() {
    let tiles = design::load_tiles(Path::new("tests/cases/sizes_resistors.toml")).unwrap();
    let design::Tile::Resistors(tile) = &tiles[0] else { panic!("no resistor tile") };
    let drawn = resistors::draw(tile).unwrap();
    assert_eq!(own_rules::check(&drawn.cell), Vec::<String>::new());
}

#[test]
fn buffer_strings_fold_into_the_column() {
    let tiles = design::load_tiles(Path::new("tests/cases/sizes_resistors_folded.toml")).unwrap();
    let design::Tile::Resistors(tile) = &tiles[0] else { panic!("no resistor tile") };
    let drawn = resistors::draw(tile).unwrap();
    let rows = &drawn.array.rows;
    assert_eq!((rows.len(), rows[0].len()), (4, 49));
    assert!(drawn.cell.boundary.width() <= resistors::WIDEST, "{}", drawn.cell.boundary.width());
    for row in rows {
        assert_eq!((row[0], row[row.len() - 1]), (resistors::Slot::Dummy, resistors::Slot::Dummy));
    }
    let units = rows.iter().flatten().filter(|s| **s != resistors::Slot::Dummy).count();
    assert_eq!(units, 184);
    assert_eq!(drawn.array.turns.len(), 3);
    let pins: BTreeSet<&str> = drawn.cell.pins.iter().map(|p| p.net.as_str()).collect();
    assert_eq!(pins, BTreeSet::from(["nr", "ncr", "VDD", "pcr", "ns", "vref", "VSS"]));
    assert!(drawn.cell.pins.iter().all(|p| p.rect.x0 == drawn.cell.boundary.x0));
    assert_eq!(own_rules::check(&drawn.cell), Vec::<String>::new());
}

#[test]
fn bad_resistor_tiles_are_refused() {
    let error = |case: &str| design::load_tiles(Path::new(&format!("tests/cases/{case}.toml"))).unwrap_err().to_string();
    let mixed = error("sizes_resistors_mixed_units");
    assert!(mixed.contains("resistor 'rc', key 'unit_l_um'") && mixed.contains("share one unit"), "{mixed}");
    let width = error("sizes_resistors_bad_width");
    assert!(width.contains("resistor 'ra', key 'w_um'"), "{width}");
    let unknown = error("sizes_resistors_unknown");
    assert!(unknown.contains("no resistor 'rd'"), "{unknown}");
}
