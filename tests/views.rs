// ----------------------------------------------------------------------------
// views.rs         tile views read back, design file errors
// ----------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::path::Path;

use gds21::{GdsElement, GdsLibrary};
use kudzu_sizer::layout::{array, tiles};
use kudzu_sizer::sizing::design::{self, ArrayTile, Tile};

const SIZES: &str = "tests/cases/sizes_tiles.toml";
const MILLER: &str = "tests/cases/sizes_miller.toml";

fn buffer_views() -> Vec<tiles::TileViews> {
    let tiles = design::load_tiles(Path::new(SIZES)).unwrap();
    tiles::build(&tiles).unwrap()
}

fn miller_view() -> tiles::TileViews {
    let tiles = design::load_tiles(Path::new(MILLER)).unwrap();
    let mut views = tiles::build(&tiles).unwrap();
    assert_eq!(views.len(), 1);
    views.remove(0)
}

fn array_tiles() -> Vec<ArrayTile> {
    design::load_tiles(Path::new(SIZES))
        .unwrap()
        .into_iter()
        .map(|tile| match tile {
            Tile::Array(tile) => tile,
            other => panic!("{} is no MOS array", other.name()),
        })
        .collect()
}

fn gds_layers_and_labels(view: &tiles::TileViews) -> (BTreeSet<(i16, i16)>, BTreeSet<(String, i16, i16)>) {
    let library = GdsLibrary::from_bytes(view.gds.clone()).unwrap();
    let cells: Vec<&str> = library.structs.iter().map(|s| s.name.as_str()).collect();
    assert_eq!(cells, vec![view.name.as_str()]);
    let mut layers = BTreeSet::new();
    let mut labels = BTreeSet::new();
    for element in &library.structs[0].elems {
        match element {
            GdsElement::GdsBoundary(b) => {
                layers.insert((b.layer, b.datatype));
            }
            GdsElement::GdsTextElem(t) => {
                labels.insert((t.string.clone(), t.layer, t.texttype));
            }
            other => panic!("unexpected element {other:?}"),
        }
    }
    (layers, labels)
}

fn parse_lef(name: &str, text: &str) -> Result<lef21::LefLibrary, String> {
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("{name}.lef"));
    std::fs::write(&path, text).unwrap();
    lef21::LefLibrary::open(&path).map_err(|e| format!("{e:?}"))
}

fn load_error(case: &str) -> String {
    let path = format!("tests/cases/{case}.toml");
    design::Design::load(Path::new(&path)).unwrap_err().to_string()
}

fn tiles_error(case: &str) -> String {
    let path = format!("tests/cases/{case}.toml");
    design::load_tiles(Path::new(&path)).unwrap_err().to_string()
}

// ----------------------------------------------------------------------------
// GDS
// ----------------------------------------------------------------------------

#[test]
fn gds_holds_cells_layers_and_port_labels() {
    let expected_ports = [
        ("nmos_pair", vec!["D1", "D2", "G1", "G2", "S", "VSS"]),
        ("pmos_pair", vec!["D1", "D2", "G1", "G2", "S", "VDD"]),
        ("pmos_mirror", vec!["D1", "D2", "G", "VDD"]),
    ];
    let views = buffer_views();
    assert_eq!(views.len(), expected_ports.len());

    for (name, ports) in expected_ports {
        let view = views.iter().find(|v| v.name == name).unwrap();
        let library = GdsLibrary::from_bytes(view.gds.clone()).unwrap();
        let cells: Vec<&str> = library.structs.iter().map(|s| s.name.as_str()).collect();
        assert_eq!(cells, vec![name]);

        let mut layers = BTreeSet::new();
        let mut labels = BTreeSet::new();
        for element in &library.structs[0].elems {
            match element {
                GdsElement::GdsBoundary(b) => {
                    layers.insert((b.layer, b.datatype));
                }
                GdsElement::GdsTextElem(t) => {
                    assert_eq!((t.layer, t.texttype), (69, 5), "label {} off met2", t.string);
                    labels.insert(t.string.clone());
                }
                other => panic!("unexpected element {other:?}"),
            }
        }
        let want: BTreeSet<String> = ports.iter().map(|p| p.to_string()).collect();
        assert_eq!(labels, want, "{name}");

        let common = [(65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 16), (75, 20), (93, 44), (94, 20), (95, 20), (235, 4)];
        for layer in common {
            assert!(layers.contains(&layer), "{name} lacks {layer:?}");
        }
        let nmos = name.starts_with('n');
        assert_eq!(layers.contains(&(125, 20)), nmos, "{name}: hvntm only around N+ diffusion");
        assert_eq!(layers.contains(&(64, 20)), !nmos, "{name}: nwell only under PMOS");
    }
}

#[test]
fn gds_is_the_same_bytes_every_run() {
    let first = buffer_views();
    let second = buffer_views();
    for (a, b) in first.iter().zip(&second) {
        assert!(a.gds == b.gds, "{} differs between runs", a.name);
    }
}

// ----------------------------------------------------------------------------
// LEF
// ----------------------------------------------------------------------------

#[test]
fn lef_reads_back() {
    for view in buffer_views() {
        let library = parse_lef(&view.name, &view.lef).unwrap();
        assert_eq!(library.macros.len(), 1);
        let m = &library.macros[0];
        assert_eq!(m.name, view.name);
        assert!(matches!(m.class, Some(lef21::LefMacroClass::Block { .. })));
        for pin in &m.pins {
            let layers: Vec<&str> = pin.ports.iter().flat_map(|p| p.layers.iter().map(|l| l.layer_name.as_str())).collect();
            assert_eq!(layers, vec!["met2"], "pin {}", pin.name);
        }
        let obs: BTreeSet<&str> = m.obs.iter().map(|o| o.layer_name.as_str()).collect();
        assert_eq!(obs, BTreeSet::from(["li1", "met1", "met2"]));
        let (w, h) = m.size.unwrap();
        let area: f64 = (w * h).to_string().parse().unwrap();
        assert!((area - view.area_um2).abs() < 0.01, "{} {area} {}", view.name, view.area_um2);
    }
}

#[test]
fn garbled_lef_is_refused() {
    assert!(parse_lef("garbled", "MACRO nmos_pair ;\n  SIZE 1.0 BY ;\nEND").is_err());
}

// ----------------------------------------------------------------------------
// Schematic netlist
// ----------------------------------------------------------------------------

#[test]
fn netlist_comes_from_the_device_list() {
    let views = buffer_views();
    let pair = views.iter().find(|v| v.name == "nmos_pair").unwrap();
    assert!(pair.spice.contains(".subckt nmos_pair G1 G2 D1 D2 S VSS"));
    assert!(pair.spice.contains("XM1 D1 G1 S VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=2 m=12"));
    assert!(pair.spice.contains("XM2 D2 G2 S VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=2 m=12"));
    let pmos = views.iter().find(|v| v.name == "pmos_pair").unwrap();
    assert!(pmos.spice.contains("XM1 D1 G1 S VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=2 m=24"));
    let mirror = views.iter().find(|v| v.name == "pmos_mirror").unwrap();
    assert!(mirror.spice.contains("XM1 D1 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=4 m=4"));
    assert!(mirror.spice.contains("XM2 D2 G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=4 m=4"));
}

#[test]
fn layout_fingers_match_the_netlist() {
    for tile in &array_tiles() {
        let drawn = array::draw(tile).unwrap();
        for (index, device) in array::devices(tile).iter().enumerate() {
            let placed = drawn.placement.rows.iter().flatten().filter(|s| **s == kudzu_sizer::layout::placement::Slot::Device(index)).count();
            assert_eq!(placed as u32, device.fingers, "{} {}", tile.name, device.name);
        }
    }
}

// ----------------------------------------------------------------------------
// Design file errors
// ----------------------------------------------------------------------------

#[test]
fn missing_key_names_file_and_key() {
    let message = load_error("design_missing_key");
    assert!(message.contains("design_missing_key.toml"), "{message}");
    assert!(message.contains("resistance_kohm"), "{message}");
    assert!(design::Design::load(Path::new("tests/cases/design_buffer.toml")).is_ok());
}

#[test]
fn unknown_key_names_file_and_key() {
    let message = load_error("design_unknown_key");
    assert!(message.contains("design_unknown_key.toml"), "{message}");
    assert!(message.contains("slew_pct"), "{message}");
}

#[test]
fn odd_pair_count_names_file_and_key() {
    let message = tiles_error("sizes_odd_fingers");
    assert!(message.contains("sizes_odd_fingers.toml"), "{message}");
    assert!(message.contains("sizes_odd_fingers.toml:12: device 'mnip', key 'fingers'"), "{message}");
    let width = tiles_error("sizes_bad_width");
    assert!(width.contains("sizes_bad_width.toml:42: device 'mp1', key 'w_um'"), "{width}");
}

#[test]
fn garbled_missing_and_wrong_inputs_fail() {
    assert!(load_error("design_garbled").contains("design_garbled.toml"));
    assert!(load_error("no_such_design").contains("cannot read"));
    assert!(tiles_error("no_such_sizes").contains("cannot read"));
    let topology = load_error("design_wrong_kit");
    assert!(topology.contains("'topology'") && topology.contains("nokit_buffer"), "{topology}");
    let short = load_error("design_short_gate");
    assert!(short.contains("lengths.grid_um"), "{short}");
}

// ----------------------------------------------------------------------------
// Rules that neither DRC deck checks
// ----------------------------------------------------------------------------

#[test]
fn tiles_keep_the_unchecked_rules() {
    for tile in &array_tiles() {
        let drawn = array::draw(tile).unwrap();
        let faults = kudzu_sizer::layout::own_rules::check(&drawn.cell);
        assert!(faults.is_empty(), "{}: {faults:#?}", tile.name);
    }
}

// ----------------------------------------------------------------------------
// Miller tile
// ----------------------------------------------------------------------------

#[test]
fn miller_gds_holds_plates_vias_and_labels() {
    let view = miller_view();
    let (layers, labels) = gds_layers_and_labels(&view);
    let want = BTreeSet::from([(69, 20), (69, 16), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44), (235, 4)]);
    assert_eq!(layers, want);
    let names: BTreeSet<(String, i16, i16)> = ["fp2", "fn2", "OUT"].iter().map(|n| (n.to_string(), 69, 5)).collect();
    assert_eq!(labels, names);
}

#[test]
fn miller_lef_blocks_every_upper_metal() {
    let view = miller_view();
    let library = parse_lef(&view.name, &view.lef).unwrap();
    let m = &library.macros[0];
    assert!(matches!(m.class, Some(lef21::LefMacroClass::Block { .. })));
    let pins: BTreeSet<&str> = m.pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(pins, BTreeSet::from(["fp2", "fn2", "OUT"]));
    for pin in &m.pins {
        let layers: Vec<&str> = pin.ports.iter().flat_map(|p| p.layers.iter().map(|l| l.layer_name.as_str())).collect();
        assert_eq!(layers, vec!["met2"], "pin {}", pin.name);
    }
    let obs: BTreeSet<&str> = m.obs.iter().map(|o| o.layer_name.as_str()).collect();
    assert_eq!(obs, BTreeSet::from(["met2", "met3", "met4"]));
    let (w, h) = m.size.unwrap();
    let area: f64 = (w * h).to_string().parse().unwrap();
    assert!((area - view.area_um2).abs() < 0.01, "{area} {}", view.area_um2);
}

#[test]
fn miller_netlist_keeps_the_buffer_names_and_nets() {
    let view = miller_view();
    assert!(view.spice.contains(".subckt miller fp2 fn2 OUT\n"), "{}", view.spice);
    assert!(view.spice.contains("Xccp fp2 OUT sky130_fd_pr__cap_mim_m3_1 W=13.66 L=13.66\n"), "{}", view.spice);
    assert!(view.spice.contains("Xccn fn2 OUT sky130_fd_pr__cap_mim_m3_1 W=34.76 L=34.76\n"), "{}", view.spice);
}

#[test]
fn plate_side_at_the_least_loads_and_under_it_fails() {
    assert!(design::load_tiles(Path::new("tests/cases/sizes_miller_least_plate.toml")).is_ok());
    let message = tiles_error("sizes_miller_small_plate");
    assert!(message.contains("sizes_miller_small_plate.toml:11: capacitor 'ccp', key 'w_um'"), "{message}");
}

#[test]
fn wrong_miller_inputs_fail() {
    let missing = tiles_error("sizes_miller_missing_nets");
    assert!(missing.contains("nets"), "{missing}");
    let short = tiles_error("sizes_miller_one_net");
    assert!(short.contains("sizes_miller_one_net.toml") && short.contains("nets"), "{short}");
    let split = tiles_error("sizes_miller_split_output");
    assert!(split.contains("tile 'miller', key 'devices'") && split.contains("not one net"), "{split}");
    let model = tiles_error("sizes_miller_wrong_model");
    assert!(model.contains("capacitor 'ccn', key 'model'") && model.contains("cap_nokit"), "{model}");
    let absent = tiles_error("sizes_miller_no_capacitor");
    assert!(absent.contains("no capacitor 'ccx'"), "{absent}");
}
