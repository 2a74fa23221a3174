// ----------------------------------------------------------------------------
// tiles.rs         writes every tile's views
// ----------------------------------------------------------------------------

use std::fs;
use std::path::Path;

use crate::layout::views;
use crate::layout::{array, resistors};
use crate::sizing::design::{self, ResistorTile, Tile};

pub struct TileViews {
    pub name: String,
    pub gds: Vec<u8>,
    pub lef: String,
    pub spice: String,
    pub placement: String,
    pub area_um2: f64,
}

pub fn build(tiles: &[Tile]) -> Result<Vec<TileViews>, String> {
    let mut all = Vec::new();
    for tile in tiles {
        let drawn = array::draw(tile)?;
        let devices = array::devices(tile);
        all.push(TileViews {
            name: tile.name.clone(),
            gds: views::gds_bytes(&drawn.cell)?,
            lef: views::lef_text(&drawn.cell, &[&drawn.nets.rail])?,
            spice: views::spice_subckt(&tile.name, &drawn.nets.ports, &devices),
            placement: drawn.placement.report(&tile.name),
            area_um2: drawn.cell.area_um2(),
        });
    }
    Ok(all)
}

pub fn build_resistors(tiles: &[ResistorTile]) -> Result<Vec<TileViews>, String> {
    let mut all = Vec::new();
    for tile in tiles {
        let drawn = resistors::draw(tile)?;
        all.push(TileViews {
            name: tile.name.clone(),
            gds: views::gds_bytes(&drawn.cell)?,
            lef: views::lef_text(&drawn.cell, &["VDD", resistors::RAIL])?,
            spice: resistors::spice(tile),
            placement: resistors::report(tile, &drawn),
            area_um2: drawn.cell.area_um2(),
        });
    }
    Ok(all)
}

// Everything is built in memory first, so a failure leaves no partial output.
pub fn write(sizes_file: &Path, out: &Path) -> Result<Vec<TileViews>, String> {
    let layouts = design::load_layouts(sizes_file).map_err(|e| e.to_string())?;
    let mut views = build(&layouts.arrays)?;
    views.extend(build_resistors(&layouts.resistors)?);
    fs::create_dir_all(out).map_err(|e| format!("{}: {e}", out.display()))?;
    for v in &views {
        let put = |ext: &str, bytes: &[u8]| {
            let path = out.join(format!("{}.{ext}", v.name));
            fs::write(&path, bytes).map_err(|e| format!("{}: {e}", path.display()))
        };
        put("gds", &v.gds)?;
        put("lef", v.lef.as_bytes())?;
        put("spice", v.spice.as_bytes())?;
        put("placement.txt", v.placement.as_bytes())?;
    }
    Ok(views)
}
