// ----------------------------------------------------------------------------
// column_demo.rs   input pairs stacked beside a routing channel
// ----------------------------------------------------------------------------

use std::fs;
use std::path::Path;
use std::process::ExitCode;

use kudzu_sizer::kit::recipe::CHANNEL_PITCH;
use kudzu_sizer::layout::{array, column, views};
use kudzu_sizer::sizing::design;

const NAME: &str = "column_demo";

// tile net, column net
const NMOS_NETS: [(&str, &str); 6] = [("G1", "INP"), ("G2", "INN"), ("D1", "DN1"), ("D2", "DN2"), ("S", "SN"), ("VSS", "VSS")];
const PMOS_NETS: [(&str, &str); 6] = [("G1", "INP"), ("G2", "INN"), ("D1", "DP1"), ("D2", "DP2"), ("S", "SP"), ("VDD", "VDD")];

// SN stays inside the column, so it gets no track
const PORTS: [&str; 9] = ["INP", "INN", "DN1", "DN2", "DP1", "DP2", "SP", "VDD", "VSS"];

fn rename(net: &str, nets: &[(&str, &str)]) -> Result<String, String> {
    nets.iter().find(|(old, _)| *old == net).map(|(_, new)| new.to_string()).ok_or(format!("net {net} has no column name"))
}

fn run(sizes: &Path, out: &Path) -> Result<(), String> {
    let tiles = design::load_tiles(sizes).map_err(|e| e.to_string())?;
    let mut cells = Vec::new();
    let mut devices = Vec::new();
    for (name, prefix, nets) in [("nmos_pair", "N", &NMOS_NETS), ("pmos_pair", "P", &PMOS_NETS)] {
        let tile = tiles.iter().find(|t| t.name == name).ok_or(format!("{}: no tile {name}", sizes.display()))?;
        let mut cell = array::draw(tile)?.cell;
        for pin in &mut cell.pins {
            pin.net = rename(&pin.net, nets)?;
        }
        cells.push(cell);
        for mut device in array::devices(tile) {
            device.name = device.name.replacen('M', prefix, 1);
            device.drain = rename(&device.drain, nets)?;
            device.gate = rename(&device.gate, nets)?;
            device.source = rename(&device.source, nets)?;
            device.bulk = rename(&device.bulk, nets)?;
            devices.push(device);
        }
    }

    let built = column::stack(NAME, &cells, &PORTS)?;
    let ports: Vec<String> = PORTS.iter().map(|p| p.to_string()).collect();
    fs::create_dir_all(out).map_err(|e| format!("{}: {e}", out.display()))?;
    let put = |ext: &str, bytes: &[u8]| {
        let path = out.join(format!("{NAME}.{ext}"));
        fs::write(&path, bytes).map_err(|e| format!("{}: {e}", path.display()))
    };
    put("gds", &views::gds_bytes(&built.cell)?)?;
    put("lef", views::lef_text(&built.cell, &["VDD", "VSS"])?.as_bytes())?;
    put("spice", views::spice_subckt(NAME, &ports, &devices).as_bytes())?;

    println!("{NAME:<18} {:>8.1} um2", built.cell.area_um2());
    println!("tracks             {:>8}", built.tracks.len());
    println!("channel            {:>8.3} um, {:.3} um a track", built.channel_width as f64 / 1000.0, CHANNEL_PITCH as f64 / 1000.0);
    Ok(())
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    if args.len() != 2 {
        eprintln!("usage: column_demo SIZES.toml OUTDIR");
        return ExitCode::from(2);
    }
    match run(Path::new(&args[0]), Path::new(&args[1])) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("column_demo: {message}");
            ExitCode::FAILURE
        }
    }
}
