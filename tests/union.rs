// ----------------------------------------------------------------------------
// union.rs         tiles of the sized buffer against its netlist
// ----------------------------------------------------------------------------

use std::fs;
use std::path::Path;

use kudzu_sizer::layout::{netlist, tiles, union};
use kudzu_sizer::sizing::design;

const BUILD: &str = "build/dac_buffer";

fn read(path: &Path) -> String {
    fs::read_to_string(path).unwrap_or_else(|e| panic!("{}: {e}: run make first", path.display()))
}

#[test]
fn every_device_of_the_buffer_is_in_exactly_one_tile() {
    let build = Path::new(BUILD);
    let block_text = read(&build.join("dac_buffer.spice"));
    let block = netlist::parse(&block_text, "dac_buffer.spice").unwrap().remove(0);

    let sized = design::load_tiles(&build.join("sizes.toml")).unwrap();
    let views = tiles::build(&sized).unwrap();
    let mut drawn = Vec::new();
    for view in &views {
        drawn.extend(netlist::parse(&view.spice, &view.name).unwrap());
    }

    let faults = union::compare(&block, &drawn);
    assert!(faults.is_empty(), "{}", faults.join("\n"));
    assert_eq!(block.instances.len(), 52, "44 MOS devices, six resistors and two capacitors");
}

// The same comparison with each of the three planted differences, made on
// the tiles of the sized buffer itself.
#[test]
fn a_missing_doubled_or_resized_device_fails() {
    let build = Path::new(BUILD);
    let block = netlist::parse(&read(&build.join("dac_buffer.spice")), "dac_buffer.spice").unwrap().remove(0);
    let sized = design::load_tiles(&build.join("sizes.toml")).unwrap();
    let drawn: Vec<netlist::Subckt> = tiles::build(&sized)
        .unwrap()
        .iter()
        .flat_map(|v| netlist::parse(&v.spice, &v.name).unwrap())
        .collect();

    let mut missing = drawn.clone();
    let lost = missing[0].instances.remove(0);
    let faults = union::compare(&block, &missing);
    assert!(faults.iter().any(|f| f.contains(&format!("{} is in no tile", lost.name))), "{faults:?}");

    let mut doubled = drawn.clone();
    let copy = doubled[0].instances[0].clone();
    doubled[1].instances.push(copy.clone());
    let faults = union::compare(&block, &doubled);
    assert!(faults.iter().any(|f| f.contains(&format!("{} is in 2 tiles", copy.name))), "{faults:?}");

    let mut resized = drawn.clone();
    let device = &mut resized[1].instances[0];
    let m = device.param("m").unwrap_or(1.0);
    device.params.insert("m".into(), m + 1.0);
    let faults = union::compare(&block, &resized);
    assert!(faults.len() == 1 && faults[0].contains("has m ="), "{faults:?}");
}
