// ----------------------------------------------------------------------------
// views.rs         tile views read back, design file errors
// ----------------------------------------------------------------------------

mod common;

use std::collections::BTreeSet;
use std::path::Path;

use gds21::{GdsElement, GdsLibrary};
use kudzu_sizer::layout::{array, placement, tiles};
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
        .filter_map(|tile| match tile {
            Tile::Array(tile) => Some(tile),
            _ => None,
        })
        .collect()
}

fn gds_layers_and_labels(view: &tiles::TileViews) -> (BTreeSet<(i16, i16)>, BTreeSet<(String, i16, i16)>) {
    common::gds_layers_and_labels(&view.name, &view.gds)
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
        ("nmos_pair", vec!["INN", "INP", "VSS", "fp1", "fp2", "ntail"]),
        ("pmos_pair", vec!["INN", "INP", "VDD", "fn1", "fn2", "ptail"]),
        ("pmos_sources", vec!["VDD", "fp1", "fp2", "nbp", "ninj"]),
        ("nmos_sources", vec!["VSS", "fn1", "fn2", "lb"]),
        ("pmos_cascodes", vec!["VDD", "fp1", "fp2", "la", "na", "pcr", "vcp"]),
        ("nmos_cascodes", vec!["VSS", "fn1", "fn2", "lb", "nb", "ncr", "vcn"]),
        ("output_pmos", vec!["OUT", "VDD", "la", "lb", "na", "nb", "sp1", "vabp"]),
        ("output_nmos", vec!["OUT", "VSS", "la", "lb", "na", "nb", "sn1", "vabn"]),
    ];
    let views = buffer_views();
    assert_eq!(views.len(), expected_ports.len() + 3, "the MOS tiles, bias, resistors and miller");

    for (name, ports) in expected_ports {
        let view = views.iter().find(|v| v.name == name).unwrap();
        let (layers, placed) = gds_layers_and_labels(view);
        for (text, layer, kind) in &placed {
            assert_eq!((*layer, *kind), (69, 5), "label {text} off met2");
        }
        let labels: BTreeSet<String> = placed.into_iter().map(|(text, _, _)| text).collect();
        let want: BTreeSet<String> = ports.iter().map(|p| p.to_string()).collect();
        assert_eq!(labels, want, "{name}");

        let common = [(65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 16), (75, 20), (93, 44), (94, 20), (95, 20), (235, 4)];
        for layer in common {
            assert!(layers.contains(&layer), "{name} lacks {layer:?}");
        }
        let nmos = name.starts_with('n') || name.ends_with("nmos");
        assert_eq!(layers.contains(&(125, 20)), nmos, "{name}: hvntm only around N+ diffusion");
        assert_eq!(layers.contains(&(64, 20)), !nmos, "{name}: nwell only under PMOS");
    }
}

// every port a met2 pin that starts on the tile's left edge
#[test]
fn ports_are_pins_on_the_left_edge() {
    for tile in &array_tiles() {
        let drawn = array::draw(tile).unwrap();
        let pinned: BTreeSet<&str> = drawn.cell.pins.iter().map(|p| p.net.as_str()).collect();
        let ports: BTreeSet<&str> = drawn.nets.ports.iter().map(|p| p.as_str()).collect();
        assert_eq!(pinned, ports, "{}", tile.name);
        assert_eq!(drawn.cell.pins.len(), ports.len(), "{}: one pin a port", tile.name);
        for pin in &drawn.cell.pins {
            assert_eq!(pin.layer, kudzu_sizer::kit::Layer::Met2, "{} {}", tile.name, pin.net);
            assert_eq!(pin.rect.x0, drawn.cell.boundary.x0, "{} {}", tile.name, pin.net);
        }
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
        let want = match view.name.as_str() {
            "miller" => BTreeSet::from(["met2", "met3", "met4"]),
            "bias" => BTreeSet::from(["li1", "met1", "met2", "met3"]),
            _ => BTreeSet::from(["li1", "met1", "met2"]),
        };
        assert_eq!(obs, want, "{}", view.name);
        let (w, h) = m.size.unwrap();
        let area: f64 = (w * h).to_string().parse().unwrap();
        assert!((area - view.area_um2).abs() < 0.01, "{} {area} {}", view.name, view.area_um2);
    }
}

// the top cell: labels on the pins' own metal, supplies on met3
#[test]
fn top_views_read_back() {
    let views = buffer_views();
    let first = tiles::build_top(&views).unwrap();
    let second = tiles::build_top(&views).unwrap();
    assert!(first.gds == second.gds, "the top's GDS differs between runs");

    let library = GdsLibrary::from_bytes(first.gds.clone()).unwrap();
    let cells: Vec<&str> = library.structs.iter().map(|s| s.name.as_str()).collect();
    assert_eq!(cells, vec!["dac_buffer"]);
    let mut labels = BTreeSet::new();
    for element in &library.structs[0].elems {
        if let GdsElement::GdsTextElem(t) = element {
            labels.insert((t.string.clone(), t.layer, t.texttype));
        }
    }
    let want: BTreeSet<(String, i16, i16)> = [("INP", 69), ("INN", 69), ("OUT", 69), ("VDD", 70), ("VSS", 70)].iter().map(|(n, l)| (n.to_string(), *l, 5)).collect();
    assert_eq!(labels, want);

    let library = parse_lef("dac_buffer", &first.lef).unwrap();
    let m = &library.macros[0];
    assert_eq!(m.name, "dac_buffer");
    assert!(matches!(m.class, Some(lef21::LefMacroClass::Block { .. })));
    for pin in &m.pins {
        let layers: Vec<&str> = pin.ports.iter().flat_map(|p| p.layers.iter().map(|l| l.layer_name.as_str())).collect();
        let want = if pin.name.starts_with('V') { "met3" } else { "met2" };
        assert_eq!(layers, vec![want], "pin {}", pin.name);
    }
    let obs: BTreeSet<&str> = m.obs.iter().map(|o| o.layer_name.as_str()).collect();
    assert_eq!(obs, BTreeSet::from(["li1", "met1", "met2", "met3", "met4"]));
    let (w, h) = m.size.unwrap();
    let area: f64 = (w * h).to_string().parse().unwrap();
    assert!((area - first.top.cell.area_um2()).abs() < 0.01);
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
    let spice = |name: &str| views.iter().find(|v| v.name == name).unwrap().spice.clone();
    let pair = spice("nmos_pair");
    assert!(pair.contains(".subckt nmos_pair fp2 INP ntail fp1 INN VSS\n"), "{pair}");
    assert!(pair.contains("Xmnip fp2 INP ntail VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=2 m=12\n"), "{pair}");
    assert!(pair.contains("Xmnin fp1 INN ntail VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=2 m=12\n"), "{pair}");
    let sources = spice("pmos_sources");
    assert!(sources.contains(".subckt pmos_sources fp1 nbp fp2 ninj VDD\n"), "{sources}");
    assert!(sources.contains("Xmp1 fp1 nbp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=2 m=8\n"), "{sources}");
    assert!(sources.contains("Xmpd ninj ninj VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=2 m=2\n"), "{sources}");
    let output = spice("output_pmos");
    assert!(output.contains("Xmfp lb vabp la VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=1 m=7\n"), "{output}");
    assert!(output.contains("Xmop OUT na VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=1 m=66\n"), "{output}");
    let cascodes = spice("nmos_cascodes");
    assert!(cascodes.contains("Xmnc2 nb vcn fn2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.8 m=2\n"), "{cascodes}");
}

// The tile netlists carry the buffer's own lines for their devices, less the
// junction and mismatch terms that only the buffer's netlist needs.
#[test]
fn tile_devices_are_the_buffers_own() {
    let buffer = std::fs::read_to_string("tests/cases/sizes_tiles.toml").unwrap();
    let mut seen = BTreeSet::new();
    for view in buffer_views().iter().filter(|v| !["miller", "resistors"].contains(&v.name.as_str())) {
        for line in view.spice.lines().filter(|l| l.starts_with('X')) {
            let name = &line[1..line.find(' ').unwrap()];
            assert!(seen.insert(name.to_string()), "{name} in two tiles");
            let entry = buffer.find(&format!("name    = \"{name}\"")).unwrap_or_else(|| panic!("{name} not in the buffer"));
            let nets_line = buffer[entry..].lines().find(|l| l.starts_with("nets")).unwrap();
            let nets: Vec<&str> = nets_line.split('"').skip(1).step_by(2).collect();
            let written: Vec<&str> = line.split(' ').skip(1).take(4).collect();
            assert_eq!(written, nets, "{line}");
        }
    }
    assert_eq!(seen.len(), 44);
}

#[test]
fn layout_fingers_match_the_netlist() {
    for tile in &array_tiles() {
        let drawn = array::draw(tile).unwrap();
        for (index, device) in array::devices(tile).iter().enumerate() {
            assert_eq!(drawn.placement.placed(index) as u32, device.fingers, "{} {}", tile.name, device.name);
        }
    }
}

// ----------------------------------------------------------------------------
// Placement of the buffer's own groups
// ----------------------------------------------------------------------------

// in slots and rows exactly, and as drawn within one grid step
#[test]
fn buffer_groups_are_centred_at_every_row_count() {
    for tile in &array_tiles() {
        let members = tile.members();
        let choices = placement::row_choices(tile.kind, &members);
        assert!(!choices.is_empty(), "{}", tile.name);
        for rows in choices {
            let p = placement::place(tile.kind, &members, rows).unwrap();
            p.check_wiring().unwrap();
            for device in 0..members.len() {
                assert!(p.is_centred(device), "{} at {rows} rows\n{}", tile.name, p.report(&tile.name));
            }
            let drawn = array::draw_placement(tile, p).unwrap();
            for (device, (x, y)) in drawn.offsets.iter().enumerate() {
                let grid = kudzu_sizer::kit::rule::GRID as f64;
                assert!(x.abs() <= grid && y.abs() <= grid, "{} at {rows} rows: device {device} drawn {x} {y} nm off", tile.name);
            }
        }
    }
}

#[test]
fn buffer_tiles_stay_near_square() {
    for tile in &array_tiles() {
        let drawn = array::draw(tile).unwrap();
        let aspect = array::aspect(&drawn.cell);
        assert!(aspect <= 3.0, "{}: {aspect:.2}", tile.name);
    }
}

#[test]
fn tiles_that_cannot_be_drawn_fail() {
    let tiles = array_tiles();
    let mut narrow = tiles[0].clone();
    narrow.finger_width_nm = 415;
    let err = array::draw(&narrow).err().expect("a finger under 0.42 um drawn");
    assert!(err.contains("below the thick-oxide minimum"), "{err}");

    let mut odd = tiles.iter().find(|t| t.name == "output_nmos").unwrap().clone();
    odd.devices[1].fingers = 15;
    odd.devices[4].fingers = 5;
    let err = array::draw(&odd).err().expect("two odd counts drawn");
    assert!(err.contains("devices msn1, mfn have odd finger counts"), "{err}");
}

// single-finger bias mirrors as the bias tile will hold them
#[test]
fn loose_tile_draws_and_reports_its_offsets() {
    let device = |name: &str, nets: [&str; 4], fingers: u32| design::TileDevice { name: name.into(), nets: nets.map(String::from), fingers };
    let tile = ArrayTile {
        name: "bias_case".into(),
        kind: placement::GroupKind::Loose,
        polarity: kudzu_sizer::kit::Polarity::P,
        length_nm: 2000,
        finger_width_nm: 6000,
        devices: vec![
            device("mpb2", ["nbp", "nbp", "VDD", "VDD"], 1),
            device("mpb1", ["nb1", "nbp", "VDD", "VDD"], 1),
            device("mpn", ["nbn", "nbp", "VDD", "VDD"], 1),
            device("mpt", ["ptail", "nbp", "VDD", "VDD"], 8),
        ],
    };
    let drawn = array::draw(&tile).unwrap();
    assert!(kudzu_sizer::layout::own_rules::check(&drawn.cell).is_empty());
    let report = drawn.placement.report("bias_case");
    assert!(drawn.placement.is_centred(0) && drawn.placement.is_centred(3), "{report}");
    assert!(!drawn.placement.is_centred(1) && !drawn.placement.is_centred(2), "{report}");
    assert!(report.contains("offset x"), "{report}");
}

// The largest group in one row would be some 150 um long and 30 um high.
#[test]
fn large_group_takes_more_rows() {
    let tiles = array_tiles();
    let output = tiles.iter().find(|t| t.name == "output_pmos").unwrap();
    let drawn = array::draw(output).unwrap();
    assert!(drawn.placement.rows.len() - 2 >= 3, "{}", drawn.placement.report("output_pmos"));
    let one_row = placement::place(output.kind, &output.members(), 1).unwrap();
    let long = array::draw_placement(output, one_row).unwrap();
    assert!(array::aspect(&long.cell) > 3.0);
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
    assert!(message.contains("sizes_odd_fingers.toml:12: device 'mnip', key 'fingers'"), "{message}");
    assert!(message.contains("even"), "{message}");
    let width = tiles_error("sizes_bad_width");
    assert!(width.contains("sizes_bad_width.toml:46: device 'mp1', key 'w_um'"), "{width}");
}

#[test]
fn two_odd_counts_in_a_ratio_tile_are_named() {
    let message = tiles_error("sizes_two_odd");
    assert!(message.contains("sizes_two_odd.toml:57: device 'mp2', key 'fingers'"), "{message}");
    assert!(message.contains("devices mp1, mp2 have odd finger counts"), "{message}");
}

#[test]
fn nets_are_read_with_file_line_and_key() {
    let missing = tiles_error("sizes_missing_nets");
    assert!(missing.contains("sizes_missing_nets.toml:51: device 'mp2', key 'nets'"), "{missing}");
    let short = tiles_error("sizes_short_nets");
    assert!(short.contains("sizes_short_nets.toml:22: device 'mnin', key 'nets'") && short.contains("3 nets"), "{short}");
    let name = tiles_error("sizes_bad_net");
    assert!(name.contains("sizes_bad_net.toml:22: device 'mnin', key 'nets'") && name.contains("'IN N'"), "{name}");
    let bulk = tiles_error("sizes_bulk_off_rail");
    assert!(bulk.contains("sizes_bulk_off_rail.toml:58: device 'mp2', key 'nets'") && bulk.contains("VDD"), "{bulk}");
}

#[test]
fn tiles_refuse_mixed_lengths_other_kinds_and_shared_devices() {
    let length = tiles_error("sizes_mixed_length");
    assert!(length.contains("sizes_mixed_length.toml:56: device 'mp2', key 'l_um'"), "{length}");
    let kind = tiles_error("sizes_unknown_kind");
    assert!(kind.contains("sizes_unknown_kind.toml:72: tile 'pmos_mirror', key 'kind'") && kind.contains("'mirror'"), "{kind}");
    let shared = tiles_error("sizes_shared_device");
    assert!(shared.contains("tile 'pmos_again', key 'devices'") && shared.contains("'mp2' is already in tile 'pmos_sources'"), "{shared}");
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

// ----------------------------------------------------------------------------
// Bias tile
// ----------------------------------------------------------------------------

// The bias arrays mirror single fingers, which no placement can centre
// together (pending row miss:dac_buffer:bias_centroids). The reference
// diodes and every even count are held to the centre.
#[test]
fn bias_references_and_even_counts_are_centred() {
    let tiles = design::load_tiles(Path::new(SIZES)).unwrap();
    let bias = tiles
        .iter()
        .find_map(|t| match t {
            Tile::Bias(bias) => Some(bias),
            _ => None,
        })
        .expect("no bias tile");
    let mut references = 0;
    for part in &bias.arrays {
        let drawn = array::draw(part).unwrap();
        for (index, device) in part.devices.iter().enumerate() {
            let reference = ["mpb2", "mnr"].contains(&device.name.as_str());
            if device.fingers % 2 == 0 || reference {
                assert!(drawn.placement.is_centred(index), "{} {}\n{}", part.name, device.name, drawn.placement.report(&part.name));
            }
            references += reference as usize;
        }
    }
    assert_eq!(references, 2);
    let names: Vec<&str> = bias.arrays.iter().map(|a| a.name.as_str()).collect();
    assert_eq!(names, vec!["bias_n2", "bias_p2"]);
    assert!(bias.ports.iter().take(2).eq(["VDD", "VSS"].iter()));
}
