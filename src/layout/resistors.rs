// ----------------------------------------------------------------------------
// resistors.rs     res_xhigh_po unit strings in one row
// ----------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::fmt::Write;

use crate::kit::recipe::*;
use crate::kit::{rule, Layer};
use crate::layout::geometry::{Cell, Rect};
use crate::sizing::design::ResistorTile;
use crate::sizing::strings;

// the substrate, the ring and every dummy unit
pub const RAIL: &str = "VSS";

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Bottom,
    Top,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Slot {
    Dummy,
    Unit { string: usize, index: u32 },
}

// A head that leaves the row for a net
#[derive(Clone, Debug, PartialEq)]
pub struct End {
    pub slot: usize,
    pub side: Side,
    pub net: String,
}

// Two neighbouring heads joined on li1
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Jumper {
    pub slot: usize,
    pub side: Side,
}

#[derive(Clone, Debug)]
pub struct Row {
    pub slots: Vec<Slot>,
    pub ends: Vec<End>,
    pub jumpers: Vec<Jumper>,
}

pub struct Drawn {
    pub cell: Cell,
    pub ports: Vec<String>,
    pub row: Row,
}

// ----------------------------------------------------------------------------
// Row order
// ----------------------------------------------------------------------------

// Ports in the order their strings first reach them, the rail last
pub fn ports(tile: &ResistorTile) -> Vec<String> {
    let mut ports: Vec<String> = Vec::new();
    for end in tile.strings.iter().flat_map(|s| s.ends.iter()) {
        if end != RAIL && !ports.contains(end) {
            ports.push(end.clone());
        }
    }
    ports.push(RAIL.to_string());
    ports
}

// Each string runs as a serpentine from the top of its first unit, so its
// last end lies at the bottom for an odd count and at the top for an even one.
pub fn row(tile: &ResistorTile) -> Row {
    let mut slots = vec![Slot::Dummy];
    let mut ends = Vec::new();
    let mut jumpers = Vec::new();
    for (string, s) in tile.strings.iter().enumerate() {
        let first = slots.len();
        for index in 0..s.units {
            slots.push(Slot::Unit { string, index });
        }
        let last = first + s.units as usize - 1;
        ends.push(End { slot: first, side: Side::Top, net: s.ends[0].clone() });
        let last_side = if s.units % 2 == 1 { Side::Bottom } else { Side::Top };
        ends.push(End { slot: last, side: last_side, net: s.ends[1].clone() });
        for j in 0..s.units as usize - 1 {
            let side = if j % 2 == 0 { Side::Bottom } else { Side::Top };
            jumpers.push(Jumper { slot: first + j, side });
        }
    }
    slots.push(Slot::Dummy);
    Row { slots, ends, jumpers }
}

// ----------------------------------------------------------------------------
// Drawing
// ----------------------------------------------------------------------------

fn snap(value: i64) -> i64 {
    value.div_euclid(rule::GRID) * rule::GRID
}

struct Frame {
    width: i64,
    pitch: i64,
    x_first: i64,
    poly_bottom: i64,
    body_bottom: i64,
    body_top: i64,
    poly_top: i64,
}

impl Frame {
    fn x0(&self, slot: usize) -> i64 {
        self.x_first + slot as i64 * self.pitch
    }

    fn centre(&self, slot: usize) -> i64 {
        self.x0(slot) + self.width / 2
    }

    // li1 of a head: the contact's reach into the body and the whole head
    fn head_li(&self, slot: usize, side: Side) -> Rect {
        let x0 = self.x0(slot);
        match side {
            Side::Bottom => Rect::new(x0, self.poly_bottom, x0 + self.width, self.body_bottom + rule::POLY_AROUND_LICON),
            Side::Top => Rect::new(x0, self.body_top - rule::POLY_AROUND_LICON, x0 + self.width, self.poly_top),
        }
    }

    // mcon rows centred on a head, first y and span
    fn mcon_start(&self, side: Side) -> (i64, i64) {
        let span = (HEAD_MCONS as i64 - 1) * MCON_PITCH + rule::CONTACT;
        let offset = snap((HEAD_LENGTH - span) / 2);
        match side {
            Side::Bottom => (self.poly_bottom + offset, span),
            Side::Top => (self.body_top + offset, span),
        }
    }
}

fn tap(cell: &mut Cell, r: Rect, seen: &mut BTreeSet<(i64, i64)>) {
    cell.add(Layer::Tap, r);
    cell.add(Layer::Li1, r);
    cell.add(Layer::Met1, r);
    let horizontal = r.width() >= r.height();
    let (length, start) = if horizontal { (r.width(), r.x0) } else { (r.height(), r.y0) };
    let span = length - RING;
    let count = span / RING_LICON_PITCH + 1;
    let (cx, cy) = r.centre();
    for i in 0..count {
        let step = if count > 1 { snap(i * span / (count - 1)) } else { 0 };
        let along = start + RING / 2 + step;
        let (x, y) = if horizontal { (along, cy) } else { (cx, along) };
        if seen.insert((x, y)) {
            let contact = Rect::centred(x, y, rule::CONTACT, rule::CONTACT);
            cell.add(Layer::Licon, contact);
            cell.add(Layer::Mcon, contact);
        }
    }
}

pub fn draw(tile: &ResistorTile) -> Result<Drawn, String> {
    if tile.strings.is_empty() {
        return Err(format!("{}: no resistor to draw", tile.name));
    }
    if tile.width_nm < rule::PREC_CONTACT_WIDTH + 2 * rule::POLY_AROUND_LICON {
        return Err(format!("{}: {} nm units cannot hold their head contacts", tile.name, tile.width_nm));
    }
    if tile.width_nm > rule::PREC_ONE_CONTACT_WIDEST {
        return Err(format!("{}: {} nm units need more than the one head contact drawn", tile.name, tile.width_nm));
    }
    if tile.unit_length_nm <= 2 * rule::POLY_AROUND_LICON {
        return Err(format!("{}: {} nm units are too short for a body between their heads", tile.name, tile.unit_length_nm));
    }
    let ports = ports(tile);
    let row = row(tile);
    let nets: Vec<String> = ports.iter().filter(|p| *p != RAIL).cloned().collect();

    // tracks of each side, in port order
    let tracks_of = |side: Side| -> Vec<String> {
        nets.iter().filter(|n| row.ends.iter().any(|e| e.side == side && &e.net == *n)).cloned().collect()
    };
    let (bottom_tracks, top_tracks) = (tracks_of(Side::Bottom), tracks_of(Side::Top));
    let track_band = |count: usize| if count == 0 { 0 } else { RING_GAP + (count as i64 - 1) * TRACK_PITCH + TRACK + TRACK_GAP };

    let width = tile.width_nm;
    let poly_bottom = RING + track_band(bottom_tracks.len()).max(UNIT_TO_RING);
    let body_bottom = poly_bottom + HEAD_LENGTH;
    let body_top = body_bottom + tile.unit_length_nm;
    let poly_top = body_top + HEAD_LENGTH;
    let straps = RING + RING_GAP + nets.len() as i64 * STRAP_PITCH + ROW_GAP;
    let f = Frame {
        width,
        pitch: width + UNIT_GAP,
        x_first: straps.max(RING + UNIT_TO_RING),
        poly_bottom,
        body_bottom,
        body_top,
        poly_top,
    };
    let slots = row.slots.len();
    let poly_right = f.x0(slots - 1) + width;
    let right_ring = poly_right + UNIT_TO_RING;
    let top_ring = poly_top + track_band(top_tracks.len()).max(UNIT_TO_RING);
    let (tile_width, height) = (right_ring + RING, top_ring + RING);
    let mut cell = Cell::new(&tile.name);

    // units: poly, marker and head contacts
    for slot in 0..slots {
        let x0 = f.x0(slot);
        let cx = f.centre(slot);
        let half = rule::PREC_CONTACT_WIDTH / 2;
        cell.add(Layer::Poly, Rect::new(x0, poly_bottom, x0 + width, poly_top));
        cell.add(Layer::PolyRes, Rect::new(x0, body_bottom, x0 + width, body_top));
        cell.add(Layer::Licon, Rect::new(cx - half, body_bottom - rule::PREC_CONTACT_LENGTH, cx + half, body_bottom));
        cell.add(Layer::Licon, Rect::new(cx - half, body_top, cx + half, body_top + rule::PREC_CONTACT_LENGTH));
        for side in [Side::Bottom, Side::Top] {
            cell.add(Layer::Li1, f.head_li(slot, side));
        }
    }
    let poly = Rect::new(f.x0(0), poly_bottom, poly_right, poly_top);
    cell.add(Layer::Urpm, poly.grow(rule::RPM_AROUND_PREC));
    cell.add(Layer::Npc, poly.grow(rule::NPC_AROUND_PREC));

    // series jumpers
    for j in &row.jumpers {
        let a = f.head_li(j.slot, j.side);
        let b = f.head_li(j.slot + 1, j.side);
        cell.add(Layer::Li1, a.union(&b));
    }

    // rail ends and both heads of each dummy run on li1 into the ring
    let to_ring = |slot: usize, side: Side| -> Rect {
        let x0 = f.x0(slot);
        match side {
            Side::Bottom => Rect::new(x0, RING / 2, x0 + width, poly_bottom),
            Side::Top => Rect::new(x0, poly_top, x0 + width, top_ring + RING / 2),
        }
    };
    for (slot, kind) in row.slots.iter().enumerate() {
        if *kind == Slot::Dummy {
            cell.add(Layer::Li1, to_ring(slot, Side::Bottom));
            cell.add(Layer::Li1, to_ring(slot, Side::Top));
        }
    }

    // signal ends up or down to their tracks on met1
    let track_y = |side: Side, net: &str| -> i64 {
        match side {
            Side::Bottom => {
                let t = bottom_tracks.iter().position(|n| n == net).unwrap() as i64;
                RING + RING_GAP + TRACK / 2 + t * TRACK_PITCH
            }
            Side::Top => {
                let t = top_tracks.iter().position(|n| n == net).unwrap() as i64;
                top_ring - RING_GAP - TRACK / 2 - t * TRACK_PITCH
            }
        }
    };
    let mut reach: Vec<(String, i64, i64)> = Vec::new();
    for end in &row.ends {
        if end.net == RAIL {
            cell.add(Layer::Li1, to_ring(end.slot, end.side));
            continue;
        }
        let cx = f.centre(end.slot);
        let (start, span) = f.mcon_start(end.side);
        for i in 0..HEAD_MCONS as i64 {
            let y = start + i * MCON_PITCH;
            cell.add(Layer::Mcon, Rect::new(cx - rule::CONTACT / 2, y, cx + rule::CONTACT / 2, y + rule::CONTACT));
        }
        let ty = track_y(end.side, &end.net);
        let riser = match end.side {
            Side::Bottom => Rect::new(cx - STRIP / 2, ty - TRACK / 2, cx + STRIP / 2, start + span + rule::MET1_AROUND_MCON),
            Side::Top => Rect::new(cx - STRIP / 2, start - rule::MET1_AROUND_MCON, cx + STRIP / 2, ty + TRACK / 2),
        };
        cell.add(Layer::Met1, riser);
        cell.add(Layer::Via, Rect::centred(cx, ty, rule::VIA, rule::VIA));
        reach.push((end.net.clone(), ty, cx));
    }

    // tracks, straps and pins
    let strap_x = |net: &str| RING + RING_GAP + nets.iter().position(|n| *n == net).unwrap() as i64 * STRAP_PITCH + STRAP / 2;
    let mut ported = BTreeSet::new();
    for net in &nets {
        let mut ys: Vec<i64> = reach.iter().filter(|(n, _, _)| n == net).map(|(_, y, _)| *y).collect();
        ys.sort();
        ys.dedup();
        if ys.is_empty() {
            return Err(format!("{}: net {net} reaches no track", tile.name));
        }
        let x = strap_x(net);
        cell.add(Layer::Met1, Rect::new(x - STRAP / 2, ys[0] - TRACK / 2, x + STRAP / 2, ys[ys.len() - 1] + TRACK / 2));
        for y in ys {
            let far = reach.iter().filter(|(n, ty, _)| n == net && *ty == y).map(|(_, _, cx)| *cx).max().unwrap();
            let start = if ported.insert(net.clone()) { -EDGE } else { x - STRAP / 2 };
            cell.add(Layer::Met2, Rect::new(start, y - TRACK / 2, far + TRACK / 2, y + TRACK / 2));
            cell.add(Layer::Via, Rect::centred(x, y, rule::VIA, rule::VIA));
            if start == -EDGE {
                cell.pin(net, Layer::Met2, Rect::new(-EDGE, y - TRACK / 2, RING, y + TRACK / 2));
            }
        }
    }

    // ring, with the rail pin on its left side at mid-height
    let mut seen = BTreeSet::new();
    for r in [
        Rect::new(0, 0, tile_width, RING),
        Rect::new(0, height - RING, tile_width, height),
        Rect::new(0, 0, RING, height),
        Rect::new(tile_width - RING, 0, tile_width, height),
    ] {
        tap(&mut cell, r, &mut seen);
    }
    let rail_y = snap((body_bottom + body_top) / 2);
    let rail = Rect::new(-EDGE, rail_y - TRACK / 2, RING, rail_y + TRACK / 2);
    cell.add(Layer::Met2, rail);
    cell.add(Layer::Via, Rect::centred(RING / 2, rail_y, rule::VIA, rule::VIA));
    cell.pin(RAIL, Layer::Met2, rail);

    // implant, thick-oxide marker and outline
    let ring = Rect::new(0, 0, tile_width, height);
    cell.add(Layer::Psdm, ring.grow(rule::IMPLANT_AROUND_DIFF));
    let outline = ring.grow(EDGE);
    cell.add(Layer::Hvi, outline);
    cell.add(Layer::Boundary, outline);
    cell.boundary = outline;

    shift(&mut cell, EDGE, EDGE);
    Ok(Drawn { cell, ports, row })
}

fn shift(cell: &mut Cell, dx: i64, dy: i64) {
    let move_rect = |r: &mut Rect| *r = Rect::new(r.x0 + dx, r.y0 + dy, r.x1 + dx, r.y1 + dy);
    cell.shapes.iter_mut().for_each(|s| move_rect(&mut s.rect));
    cell.pins.iter_mut().for_each(|p| move_rect(&mut p.rect));
    move_rect(&mut cell.boundary);
}

// ----------------------------------------------------------------------------
// Netlist and report
// ----------------------------------------------------------------------------

pub fn spice(tile: &ResistorTile) -> String {
    let mut text = String::new();
    writeln!(text, "* {}: written by kudzu-sizer from the sizing database", tile.name).unwrap();
    writeln!(text, ".subckt {} {}", tile.name, ports(tile).join(" ")).unwrap();
    let (w, l) = (tile.width_nm as f64 / 1000.0, tile.unit_length_nm as f64 / 1000.0);
    for s in &tile.strings {
        text.push_str(&strings::spice_lines(&s.name, [&s.ends[0], &s.ends[1]], RAIL, w, l, s.units));
    }
    writeln!(text, ".ends {}", tile.name).unwrap();
    text
}

pub fn report(tile: &ResistorTile, drawn: &Drawn) -> String {
    let mut text = String::new();
    let (w, l) = (tile.width_nm as f64 / 1000.0, tile.unit_length_nm as f64 / 1000.0);
    writeln!(text, "{}: {} slots of one res_xhigh_po unit {w} um by {l} um, a dummy at each end", tile.name, drawn.row.slots.len()).unwrap();
    writeln!(text, "{:<8} {:>6} {:>6} {:>6}  ends", "string", "first", "last", "units").unwrap();
    let mut first = 1;
    for s in &tile.strings {
        let last = first + s.units as usize - 1;
        writeln!(text, "{:<8} {:>6} {:>6} {:>6}  {} - {}", s.name, first, last, s.units, s.ends[0], s.ends[1]).unwrap();
        first = last + 1;
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sizing::design::UnitString;

    fn tile(counts: &[(&str, &str, &str, u32)]) -> ResistorTile {
        ResistorTile {
            name: "resistors".into(),
            width_nm: 690,
            unit_length_nm: 13_340,
            strings: counts.iter().map(|(name, a, b, units)| UnitString { name: name.to_string(), ends: [a.to_string(), b.to_string()], units: *units }).collect(),
        }
    }

    #[test]
    fn serpentine_ends_and_jumpers() {
        let t = tile(&[("ra", "x", "VSS", 3), ("rb", "VDD", "x", 2)]);
        let r = row(&t);
        assert_eq!(r.slots.len(), 7);
        assert_eq!((r.slots[0], r.slots[6]), (Slot::Dummy, Slot::Dummy));
        let ends: Vec<(usize, Side, &str)> = r.ends.iter().map(|e| (e.slot, e.side, e.net.as_str())).collect();
        assert_eq!(ends, vec![(1, Side::Top, "x"), (3, Side::Bottom, "VSS"), (4, Side::Top, "VDD"), (5, Side::Top, "x")]);
        let jumpers: Vec<(usize, Side)> = r.jumpers.iter().map(|j| (j.slot, j.side)).collect();
        assert_eq!(jumpers, vec![(1, Side::Bottom), (2, Side::Top), (4, Side::Bottom)]);
        assert_eq!(ports(&t), vec!["x", "VDD", "VSS"]);
    }

    #[test]
    fn every_unit_is_drawn_with_its_marker() {
        let t = tile(&[("ra", "x", "VSS", 3), ("rb", "VDD", "x", 2)]);
        let drawn = draw(&t).unwrap();
        let markers: Vec<&Rect> = drawn.cell.shapes.iter().filter(|s| s.layer == Layer::PolyRes).map(|s| &s.rect).collect();
        assert_eq!(markers.len(), 7);
        assert!(markers.iter().all(|m| m.width() == 690 && m.height() == 13_340));
        let pins: BTreeSet<&str> = drawn.cell.pins.iter().map(|p| p.net.as_str()).collect();
        assert_eq!(pins, BTreeSet::from(["x", "VDD", "VSS"]));
        assert!(drawn.cell.pins.iter().all(|p| p.rect.x0 == drawn.cell.boundary.x0 && p.layer == Layer::Met2));
        assert!(crate::layout::own_rules::check(&drawn.cell).is_empty(), "{:?}", crate::layout::own_rules::check(&drawn.cell));
    }

    #[test]
    fn units_too_narrow_or_short_are_refused() {
        let mut t = tile(&[("ra", "x", "VSS", 3)]);
        t.width_nm = 300;
        assert!(draw(&t).is_err());
        let mut t = tile(&[("ra", "x", "VSS", 3)]);
        t.width_nm = 1_410;
        assert!(draw(&t).is_err());
        t.width_nm = 350;
        assert!(draw(&t).is_ok());
        let mut t = tile(&[("ra", "x", "VSS", 3)]);
        t.unit_length_nm = 100;
        assert!(draw(&t).is_err());
        assert!(draw(&tile(&[])).is_err());
    }
}
