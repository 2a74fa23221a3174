// ----------------------------------------------------------------------------
// tiles.rs         writes every tile's views
// ----------------------------------------------------------------------------

use std::fmt::Write;
use std::fs;
use std::path::Path;

use crate::layout::geometry::Cell;
use crate::layout::{array, column, miller, resistors, top, views};
use crate::sizing::design::{self, Tile};

pub struct TileViews {
    pub name: String,
    pub cell: Cell,
    pub gds: Vec<u8>,
    pub lef: String,
    pub spice: String,
    pub placement: String,
    pub area_um2: f64,
}

pub fn build(tiles: &[Tile]) -> Result<Vec<TileViews>, String> {
    let mut all = Vec::new();
    for tile in tiles {
        all.push(match tile {
            Tile::Array(tile) => {
                let drawn = array::draw(tile)?;
                let devices = array::devices(tile);
                TileViews {
                    name: tile.name.clone(),
                    gds: views::gds_bytes(&drawn.cell)?,
                    lef: views::lef_text(&drawn.cell, &[&drawn.nets.rail])?,
                    spice: views::spice_subckt(&tile.name, &drawn.nets.ports, &devices),
                    placement: report(&drawn),
                    area_um2: drawn.cell.area_um2(),
                    cell: drawn.cell,
                }
            }
            Tile::Miller(tile) => {
                let drawn = miller::draw(tile)?;
                TileViews {
                    name: tile.name.clone(),
                    gds: views::gds_bytes(&drawn.cell)?,
                    lef: views::lef_text(&drawn.cell, &[])?,
                    spice: views::spice_plates(&tile.name, &drawn.ports, &tile.plates),
                    placement: miller::report(tile, &drawn),
                    area_um2: drawn.cell.area_um2(),
                    cell: drawn.cell,
                }
            }
            Tile::Bias(tile) => {
                let mut cells = Vec::new();
                let mut devices = Vec::new();
                let mut placement = String::new();
                for part in &tile.arrays {
                    let drawn = array::draw(part)?;
                    placement.push_str(&report(&drawn));
                    placement.push('\n');
                    devices.extend(array::devices(part));
                    cells.push(drawn.cell);
                }
                let cell = column::column(&tile.name, &cells, &tile.ports)?;
                TileViews {
                    name: tile.name.clone(),
                    gds: views::gds_bytes(&cell)?,
                    lef: views::lef_text(&cell, &["VDD", "VSS"])?,
                    spice: views::spice_subckt(&tile.name, &tile.ports, &devices),
                    placement,
                    area_um2: cell.area_um2(),
                    cell,
                }
            }
            Tile::Resistors(tile) => {
                let drawn = resistors::draw(tile)?;
                TileViews {
                    name: tile.name.clone(),
                    gds: views::gds_bytes(&drawn.cell)?,
                    lef: views::lef_text(&drawn.cell, &["VDD", resistors::RAIL])?,
                    spice: resistors::spice(tile),
                    placement: resistors::report(tile, &drawn),
                    area_um2: drawn.cell.area_um2(),
                    cell: drawn.cell,
                }
            }
        });
    }
    Ok(all)
}

// The placement in slots and rows, then as drawn in um
fn report(drawn: &array::Array) -> String {
    let mut text = drawn.placement.report(&drawn.cell.name);
    let (w, h) = (drawn.cell.boundary.width() as f64 / 1000.0, drawn.cell.boundary.height() as f64 / 1000.0);
    writeln!(text, "drawn {w:.3} by {h:.3} um, {:.1} um2, aspect {:.2}", w * h, array::aspect(&drawn.cell)).unwrap();
    writeln!(text, "device   drawn offset x (um)        y").unwrap();
    for (member, (x, y)) in drawn.placement.members.iter().zip(&drawn.offsets) {
        writeln!(text, "{:<10} {:>18.4} {:>8.4}", member.name, x / 1000.0, y / 1000.0).unwrap();
    }
    text
}

// The top cell's layout and abstract. Its schematic is the sizer's netlist.
pub struct TopViews {
    pub top: top::Top,
    pub gds: Vec<u8>,
    pub lef: String,
    pub placement: String,
}

pub fn build_top(views: &[TileViews]) -> Result<TopViews, String> {
    let cells: Vec<Cell> = views.iter().map(|v| v.cell.clone()).collect();
    let built = top::build(&cells)?;
    Ok(TopViews {
        gds: views::gds_bytes(&built.cell)?,
        lef: views::lef_text(&built.cell, &top::SUPPLIES)?,
        placement: top::report(&built),
        top: built,
    })
}

// Everything is built in memory first, so a failure leaves no partial output.
pub fn write(sizes_file: &Path, out: &Path) -> Result<(Vec<TileViews>, TopViews), String> {
    let tiles = design::load_tiles(sizes_file).map_err(|e| e.to_string())?;
    let views = build(&tiles)?;
    let whole = build_top(&views)?;
    fs::create_dir_all(out).map_err(|e| format!("{}: {e}", out.display()))?;
    let put = |name: &str, ext: &str, bytes: &[u8]| {
        let path = out.join(format!("{name}.{ext}"));
        fs::write(&path, bytes).map_err(|e| format!("{}: {e}", path.display()))
    };
    for v in &views {
        put(&v.name, "gds", &v.gds)?;
        put(&v.name, "lef", v.lef.as_bytes())?;
        put(&v.name, "spice", v.spice.as_bytes())?;
        put(&v.name, "placement.txt", v.placement.as_bytes())?;
    }
    put(top::NAME, "gds", &whole.gds)?;
    put(top::NAME, "lef", whole.lef.as_bytes())?;
    put(top::NAME, "placement.txt", whole.placement.as_bytes())?;
    Ok((views, whole))
}
