// ----------------------------------------------------------------------------
// miller.rs        Miller capacitor tile of MIM plates
// ----------------------------------------------------------------------------

use std::fmt::Write;

use crate::kit::recipe::*;
use crate::kit::{rule, Layer};
use crate::layout::geometry::{Cell, Rect};
use crate::sizing::design::PlateTile;

#[derive(Clone, Debug)]
pub struct Drawn {
    pub cell: Cell,
    pub ports: Vec<String>,
    // capm of each plate, in the tile's order
    pub capm: Vec<Rect>,
}

// top nets in plate order, then the shared bottom net
pub fn ports(tile: &PlateTile) -> Vec<String> {
    let mut ports: Vec<String> = tile.plates.iter().map(|p| p.nets[0].clone()).collect();
    for plate in &tile.plates {
        if !ports.contains(&plate.nets[1]) {
            ports.push(plate.nets[1].clone());
        }
    }
    ports
}

fn snap(value: i64) -> i64 {
    value.div_euclid(rule::GRID) * rule::GRID
}

// Square cuts at a pitch, centred in an area; none when the area is too small
pub fn cut_array(area: &Rect, cut: i64, pitch: i64) -> Vec<Rect> {
    if area.width() < cut || area.height() < cut {
        return Vec::new();
    }
    let count = |span: i64| (span - cut) / pitch + 1;
    let (columns, rows) = (count(area.width()), count(area.height()));
    let x0 = area.x0 + snap((area.width() - (columns - 1) * pitch - cut) / 2);
    let y0 = area.y0 + snap((area.height() - (rows - 1) * pitch - cut) / 2);
    let mut cuts = Vec::new();
    for row in 0..rows {
        for column in 0..columns {
            let (x, y) = (x0 + column * pitch, y0 + row * pitch);
            cuts.push(Rect::new(x, y, x + cut, y + cut));
        }
    }
    cuts
}

fn add_cuts(cell: &mut Cell, layer: Layer, area: &Rect, cut: i64, pitch: i64, what: &str) -> Result<Vec<Rect>, String> {
    let cuts = cut_array(area, cut, pitch);
    if cuts.is_empty() {
        return Err(format!("{}: no room for the {what}", cell.name));
    }
    for c in &cuts {
        cell.add(layer, *c);
    }
    Ok(cuts)
}

// ----------------------------------------------------------------------------
// Tile
// ----------------------------------------------------------------------------

pub fn draw(tile: &PlateTile) -> Result<Drawn, String> {
    if tile.plates.len() != 2 {
        return Err(format!("{}: a Miller tile holds two plates, not {}", tile.name, tile.plates.len()));
    }
    let bottom_net = tile.plates[0].nets[1].clone();
    if tile.plates.iter().any(|p| p.nets[1] != bottom_net) {
        return Err(format!("{}: the bottom plates are not on one net", tile.name));
    }
    for plate in &tile.plates {
        if plate.width_nm < rule::CAPM_WIDTH || plate.length_nm < rule::CAPM_WIDTH || plate.width_nm % rule::GRID != 0 || plate.length_nm % rule::GRID != 0 {
            return Err(format!("{}: plate {} of {} by {} nm is under capm.1 or off the grid", tile.name, plate.name, plate.width_nm, plate.length_nm));
        }
    }
    let mut cell = Cell::new(&tile.name);

    // The plates are stacked upward in the tile's order, so ccp (first) takes
    // the bottom end with its fp2 pin lowest on the left edge. That end can
    // then butt against the PMOS cascodes and the NMOS pair drains, keeping
    // fp2 short and out of the shared channel, since each 0.1 pF there costs
    // more than 1 dB of gain margin. A floorplan with those tiles above the
    // plates flips the tile in y.
    let plate_x = PLATE_EDGE + ISLAND_WIDTH + ISLAND_GAP;
    let capm_x = plate_x + PLATE_LIP;
    let mut y = PLATE_EDGE;
    let mut capms = Vec::new();
    let mut lips: Vec<Vec<Rect>> = Vec::new();
    let mut bottoms = Vec::new();
    for (index, plate) in tile.plates.iter().enumerate() {
        let capm = Rect::new(capm_x, y + PLATE_MARGIN, capm_x + plate.width_nm, y + PLATE_MARGIN + plate.length_nm);
        let bottom = Rect::new(plate_x, y, capm.x1 + PLATE_MARGIN, capm.y1 + PLATE_MARGIN);

        // plates and top-plate contacts
        cell.add(Layer::Met3, bottom);
        cell.add(Layer::Capm, capm);
        cell.add(Layer::Met4, capm);
        add_cuts(&mut cell, Layer::Via3, &capm.grow(-TOP_CONTACT_INSET), rule::VIA3, VIA3_PITCH, "top-plate contacts")?;

        // bottom plate down to met2 along its lip
        let lip = Rect::new(plate_x + LIP_VIA2_FROM_EDGE, bottom.y0 + LIP_VIA2_FROM_EDGE, plate_x + LIP_VIA2_FROM_EDGE + rule::VIA2, bottom.y1 - LIP_VIA2_FROM_EDGE);
        lips.push(add_cuts(&mut cell, Layer::Via2, &lip, rule::VIA2, LIP_VIA2_PITCH, "bottom-plate vias")?);

        // top plate on a met4 arm to its island, the island down to the port
        let centre = if index == 0 { capm.y0 + ISLAND_HEIGHT / 2 } else { capm.y1 - ISLAND_HEIGHT / 2 };
        let island = Rect::new(PLATE_EDGE, centre - ISLAND_HEIGHT / 2, PLATE_EDGE + ISLAND_WIDTH, centre + ISLAND_HEIGHT / 2);
        cell.add(Layer::Met3, island);
        let landing = Rect::new(island.x1 - ISLAND_VIA_INSET - VIA3_PITCH - rule::VIA3, centre - (VIA3_PITCH + rule::VIA3) / 2, island.x1 - ISLAND_VIA_INSET, centre + (VIA3_PITCH + rule::VIA3) / 2);
        add_cuts(&mut cell, Layer::Via3, &landing, rule::VIA3, VIA3_PITCH, "island vias")?;
        cell.add(Layer::Met4, Rect::new(island.x0 + ISLAND_WIDTH / 2, centre - ARM / 2, capm.x1.min(capm.x0 + ARM), centre + ARM / 2));
        let drop = Rect::new(island.x0 + ISLAND_VIA_INSET, centre - rule::VIA2 / 2, island.x0 + ISLAND_VIA_INSET + VIA2_PITCH + rule::VIA2, centre + rule::VIA2 / 2);
        let cuts = add_cuts(&mut cell, Layer::Via2, &drop, rule::VIA2, VIA2_PITCH, "island vias")?;
        let end = cuts.iter().map(|c| c.x1).max().unwrap() + (TRACK - rule::VIA2) / 2;
        cell.add(Layer::Met2, Rect::new(0, centre - TRACK / 2, end, centre + TRACK / 2));
        cell.pin(&plate.nets[0], Layer::Met2, Rect::new(0, centre - TRACK / 2, PIN_LENGTH, centre + TRACK / 2));

        capms.push(capm);
        bottoms.push(bottom);
        y = bottom.y1 + PLATE_GAP;
    }

    // bottom plates joined on a met2 spine under their lips, out to the port
    let cuts: Vec<&Rect> = lips.iter().flatten().collect();
    let spine_x = plate_x + LIP_VIA2_FROM_EDGE + rule::VIA2 / 2;
    let overhang = (SPINE - rule::VIA2) / 2;
    let low = cuts.iter().map(|c| c.y0).min().unwrap() - overhang;
    let high = cuts.iter().map(|c| c.y1).max().unwrap() + overhang;
    let spine = Rect::new(spine_x - SPINE / 2, low, spine_x + SPINE / 2, high);
    cell.add(Layer::Met2, spine);
    let out_y = (bottoms[0].y1 + bottoms[1].y0) / 2;
    cell.add(Layer::Met2, Rect::new(0, out_y - TRACK / 2, spine.x1, out_y + TRACK / 2));
    cell.pin(&bottom_net, Layer::Met2, Rect::new(0, out_y - TRACK / 2, PIN_LENGTH, out_y + TRACK / 2));

    // the wider plate sets the width
    let right = capms.iter().map(|c| c.x1).max().unwrap();
    let outline = Rect::new(0, 0, right + PLATE_MARGIN + PLATE_EDGE, bottoms[1].y1 + PLATE_EDGE);
    cell.add(Layer::Boundary, outline);
    cell.boundary = outline;
    Ok(Drawn { cell, ports: ports(tile), capm: capms })
}

// ----------------------------------------------------------------------------
// Placement report
// ----------------------------------------------------------------------------

pub fn report(tile: &PlateTile, drawn: &Drawn) -> String {
    let um = |nm: i64| nm as f64 / 1000.0;
    let mut text = String::new();
    writeln!(text, "{}: cap_mim_m3_1 plates, stacked upward in this order", tile.name).unwrap();
    writeln!(text, "plate  top     bottom  W um      L um      capm x0 um  capm y0 um").unwrap();
    for (plate, capm) in tile.plates.iter().zip(&drawn.capm) {
        writeln!(
            text,
            "{:<6} {:<7} {:<7} {:<9.3} {:<9.3} {:<11.3} {:.3}",
            plate.name,
            plate.nets[0],
            plate.nets[1],
            um(capm.width()),
            um(capm.height()),
            um(capm.x0),
            um(capm.y0)
        )
        .unwrap();
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::own_rules::gap;
    use crate::sizing::design::Plate;

    fn plate(name: &str, top: &str, side_nm: i64) -> Plate {
        Plate { name: name.into(), nets: [top.into(), "OUT".into()], width_nm: side_nm, length_nm: side_nm }
    }

    fn miller(first: i64, second: i64) -> PlateTile {
        PlateTile { name: "miller".into(), plates: vec![plate("ccp", "fp2", first), plate("ccn", "fn2", second)] }
    }

    fn rects(cell: &Cell, layer: Layer) -> Vec<Rect> {
        cell.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    }

    #[test]
    fn top_plates_are_exactly_the_netlist_sizes() {
        let drawn = draw(&miller(13_660, 34_760)).unwrap();
        let capm = rects(&drawn.cell, Layer::Capm);
        assert_eq!(capm.len(), 2);
        assert_eq!((capm[0].width(), capm[0].height()), (13_660, 13_660));
        assert_eq!((capm[1].width(), capm[1].height()), (34_760, 34_760));
        assert_eq!(drawn.ports, vec!["fp2", "fn2", "OUT"]);
    }

    #[test]
    fn first_plate_and_its_pin_sit_at_the_bottom() {
        let drawn = draw(&miller(13_660, 34_760)).unwrap();
        assert!(drawn.capm[0].y1 < drawn.capm[1].y0);
        let pin_y = |net: &str| drawn.cell.pins.iter().find(|p| p.net == net).unwrap().rect.y0;
        assert!(pin_y("fp2") < pin_y("OUT") && pin_y("OUT") < pin_y("fn2"));
        for pin in &drawn.cell.pins {
            assert_eq!(pin.rect.x0, drawn.cell.boundary.x0, "{} off the left edge", pin.net);
            assert_eq!(pin.layer, Layer::Met2);
        }
    }

    #[test]
    fn the_wider_plate_sets_the_width_in_either_order() {
        let forward = draw(&miller(13_660, 34_760)).unwrap().cell.boundary;
        let backward = draw(&miller(34_760, 13_660)).unwrap().cell.boundary;
        assert_eq!(forward.width(), backward.width());
        assert_eq!(forward.height(), backward.height());
        let plate_x = PLATE_EDGE + ISLAND_WIDTH + ISLAND_GAP + PLATE_LIP;
        assert_eq!(forward.width(), plate_x + 34_760 + PLATE_MARGIN + PLATE_EDGE);
    }

    #[test]
    fn plate_side_at_and_under_capm_width() {
        assert!(draw(&miller(1_000, 1_000)).is_ok());
        assert!(draw(&miller(995, 1_000)).is_err());
        assert!(draw(&miller(1_000, 995)).is_err());
        assert!(draw(&miller(1_002, 1_000)).is_err());
    }

    #[test]
    fn wrong_plate_sets_are_refused() {
        let mut one = miller(2_000, 2_000);
        one.plates.pop();
        assert!(draw(&one).is_err());
        let mut split = miller(2_000, 2_000);
        split.plates[1].nets[1] = "VSS".into();
        assert!(draw(&split).is_err());
    }

    #[test]
    fn contacts_and_islands_keep_their_distances() {
        for (first, second) in [(1_000, 1_000), (13_660, 34_760), (34_760, 13_660)] {
            let drawn = draw(&miller(first, second)).unwrap();
            let cell = &drawn.cell;
            let capm = rects(cell, Layer::Capm);
            let met3 = rects(cell, Layer::Met3);
            for via in rects(cell, Layer::Via3) {
                assert_eq!((via.width(), via.height()), (rule::VIA3, rule::VIA3));
                match capm.iter().find(|c| c.overlaps(&via)) {
                    Some(c) => assert!(c.grow(-rule::CAPM_AROUND_VIA3).contains(&via), "{via:?}"),
                    None => assert!(capm.iter().all(|c| gap(c, &via) >= rule::CAPM_TO_VIA3 as f64)),
                }
            }
            for via in rects(cell, Layer::Via2) {
                assert!(capm.iter().all(|c| gap(c, &via) >= rule::CAPM_TO_VIA2 as f64), "{via:?}");
                assert!(met3.iter().any(|m| m.grow(-rule::MET3_AROUND_VIA2).contains(&via)));
            }
            for m in &met3 {
                let own = capm.iter().filter(|c| m.contains(c)).count();
                for c in &capm {
                    if m.contains(c) {
                        assert!(m.grow(-rule::MET3_AROUND_CAPM).contains(c));
                    } else {
                        assert!(gap(m, c) >= rule::CAPM_TO_OTHER_MET3 as f64, "{m:?} {c:?}");
                    }
                }
                assert!(own <= 1);
            }
            for c in &capm {
                assert!(cell.boundary.grow(-(PLATE_EDGE + PLATE_MARGIN)).contains(c));
            }
        }
    }

    #[test]
    fn cut_arrays_are_centred_and_refuse_small_areas() {
        let cuts = cut_array(&Rect::new(0, 0, 600, 200), 200, 400);
        assert_eq!(cuts, vec![Rect::new(0, 0, 200, 200), Rect::new(400, 0, 600, 200)]);
        let centred = cut_array(&Rect::new(0, 0, 700, 700), 200, 400);
        assert_eq!(centred.len(), 4);
        assert_eq!(centred[0], Rect::new(50, 50, 250, 250));
        assert!(cut_array(&Rect::new(0, 0, 195, 200), 200, 400).is_empty());
        assert!(cut_array(&Rect::new(0, 0, 200, 195), 200, 400).is_empty());
    }
}
