// ----------------------------------------------------------------------------
// resistors.rs     res_xhigh_po unit strings folded into rows
// ----------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::fmt::Write;

use crate::kit::recipe::*;
use crate::kit::{rule, Layer};
use crate::layout::array;
use crate::layout::geometry::{Cell, Rect};
use crate::sizing::design::ResistorTile;
use crate::sizing::strings;

// the substrate, the ring and every dummy unit
pub const RAIL: &str = "VSS";

// The top cell stacks every tile in one column as wide as output_pmos
// (69.5 um). The array takes the fewest rows that keep the tile's outline
// within this width.
pub const WIDEST: i64 = 72_000;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Bottom,
    Top,
}

impl Side {
    fn other(self) -> Side {
        match self {
            Side::Bottom => Side::Top,
            Side::Top => Side::Bottom,
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Slot {
    Dummy,
    Unit { string: usize, index: u32 },
}

// Row from the bottom, column from the left; column 0 is the left dummy
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Place {
    pub row: usize,
    pub column: usize,
}

// A head that leaves the array for a net
#[derive(Clone, Debug, PartialEq)]
pub struct End {
    pub place: Place,
    pub side: Side,
    pub net: String,
}

// Heads of one side joined on li1, at a place and the column to its right
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Jumper {
    pub place: Place,
    pub side: Side,
}

// A string's turn at a row end: the top head at a place joined on li1 to
// the bottom head of the unit above
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Turn {
    pub place: Place,
}

#[derive(Clone, Debug)]
pub struct Array {
    pub rows: Vec<Vec<Slot>>,
    pub ends: Vec<End>,
    pub jumpers: Vec<Jumper>,
    pub turns: Vec<Turn>,
}

pub struct Drawn {
    pub cell: Cell,
    pub ports: Vec<String>,
    pub array: Array,
}

// ----------------------------------------------------------------------------
// Rows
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

fn units(tile: &ResistorTile) -> usize {
    tile.strings.iter().map(|s| s.units as usize).sum()
}

// met1 straps of the nets left of the first column
fn left_margin(nets: usize) -> i64 {
    let straps = RING + RING_GAP + nets as i64 * STRAP_PITCH + ROW_GAP;
    straps.max(RING + UNIT_TO_RING)
}

fn outline_width(tile: &ResistorTile, columns: usize) -> i64 {
    let nets = ports(tile).len() - 1;
    left_margin(nets) + columns as i64 * (tile.width_nm + UNIT_GAP) - UNIT_GAP + UNIT_TO_RING + RING + 2 * EDGE
}

// A string turns into the row above from its unit's top head, and every row
// enters at a bottom head, so a row of a folded array holds an odd count.
fn per_row(units: usize, rows: usize) -> usize {
    let share = units.div_ceil(rows);
    if rows > 1 && share % 2 == 0 { share + 1 } else { share }
}

// Units in each row: the fewest rows whose tile stays within WIDEST, with a
// dummy at both ends of every row. The last row fills up with dummies.
pub fn row_length(tile: &ResistorTile) -> Result<usize, String> {
    let total = units(tile);
    for rows in 1..=total {
        let active = per_row(total, rows);
        if outline_width(tile, active + 2) <= WIDEST {
            return Ok(active);
        }
    }
    Err(format!("{}: one unit a row is wider than {} um", tile.name, WIDEST as f64 / 1000.0))
}

// Units run left to right along even rows and right to left along odd ones,
// each entering where the one before left: a row's first unit at its bottom
// head, the next at its top head, and so on.
pub fn array(tile: &ResistorTile, active: usize) -> Result<Array, String> {
    let total = units(tile);
    if active == 0 {
        return Err(format!("{}: a row holds one or more units", tile.name));
    }
    let count = total.div_ceil(active);
    if count > 1 && active % 2 == 0 {
        return Err(format!("{}: {active} units a row cannot turn into the row above; a folded row holds an odd count", tile.name));
    }
    let place = |p: usize| {
        let (row, along) = (p / active, p % active);
        let column = if row % 2 == 0 { 1 + along } else { active - along };
        Place { row, column }
    };
    let entry = |p: usize| if (p % active) % 2 == 0 { Side::Bottom } else { Side::Top };

    let mut rows = vec![vec![Slot::Dummy; active + 2]; count];
    let (mut ends, mut jumpers, mut turns) = (Vec::new(), Vec::new(), Vec::new());
    let mut next = 0;
    for (string, s) in tile.strings.iter().enumerate() {
        let first = next;
        for index in 0..s.units {
            let at = place(next);
            rows[at.row][at.column] = Slot::Unit { string, index };
            next += 1;
        }
        let last = next - 1;
        ends.push(End { place: place(first), side: entry(first), net: s.ends[0].clone() });
        ends.push(End { place: place(last), side: entry(last).other(), net: s.ends[1].clone() });
        for p in first..last {
            let (a, b) = (place(p), place(p + 1));
            if a.row == b.row {
                let left = Place { row: a.row, column: a.column.min(b.column) };
                jumpers.push(Jumper { place: left, side: entry(p).other() });
            } else {
                turns.push(Turn { place: a });
            }
        }
    }
    Ok(Array { rows, ends, jumpers, turns })
}

// ----------------------------------------------------------------------------
// Drawing
// ----------------------------------------------------------------------------

fn snap(value: i64) -> i64 {
    value.div_euclid(rule::GRID) * rule::GRID
}

struct Level {
    poly_bottom: i64,
    body_bottom: i64,
    body_top: i64,
    poly_top: i64,
}

struct Frame {
    width: i64,
    pitch: i64,
    x_first: i64,
    levels: Vec<Level>,
}

impl Frame {
    fn x0(&self, column: usize) -> i64 {
        self.x_first + column as i64 * self.pitch
    }

    fn centre(&self, column: usize) -> i64 {
        self.x0(column) + self.width / 2
    }

    // li1 of a head: the contact's reach into the body and the whole head
    fn head_li(&self, at: Place, side: Side) -> Rect {
        let (x0, level) = (self.x0(at.column), &self.levels[at.row]);
        match side {
            Side::Bottom => Rect::new(x0, level.poly_bottom, x0 + self.width, level.body_bottom + rule::POLY_AROUND_LICON),
            Side::Top => Rect::new(x0, level.body_top - rule::POLY_AROUND_LICON, x0 + self.width, level.poly_top),
        }
    }

    // mcon rows centred on a head, first y and span
    fn mcon_start(&self, row: usize, side: Side) -> (i64, i64) {
        let span = (HEAD_MCONS as i64 - 1) * MCON_PITCH + rule::CONTACT;
        let offset = snap((HEAD_LENGTH - span) / 2);
        match side {
            Side::Bottom => (self.levels[row].poly_bottom + offset, span),
            Side::Top => (self.levels[row].body_top + offset, span),
        }
    }
}

fn tap(cell: &mut Cell, r: Rect, seen: &mut BTreeSet<(i64, i64)>) {
    cell.add(Layer::Tap, r);
    cell.add(Layer::Li1, r);
    cell.add(Layer::Met1, r);
    for (x, y) in array::ring_contacts(&r) {
        if seen.insert((x, y)) {
            let contact = Rect::centred(x, y, rule::CONTACT, rule::CONTACT);
            cell.add(Layer::Licon, contact);
            cell.add(Layer::Mcon, contact);
        }
    }
}

// Channel of an end: channel 0 lies under the first row, channel r between
// rows r - 1 and r, the last over the top row.
fn channel(end: &End) -> usize {
    match end.side {
        Side::Bottom => end.place.row,
        Side::Top => end.place.row + 1,
    }
}

// Each channel holds one met2 track for every net with an end in it, nets
// reached from the row below first. Rail ends beside the ring run on li1
// into it instead, and rail ends between rows take a track to the left
// side of the ring.
fn channel_tracks(tile: &ResistorTile, array: &Array, ports: &[String]) -> Result<Vec<Vec<String>>, String> {
    let rows = array.rows.len();
    let mut channels = Vec::new();
    for c in 0..=rows {
        let outer = c == 0 || c == rows;
        let here: Vec<&End> = array.ends.iter().filter(|e| channel(e) == c && !(outer && e.net == RAIL)).collect();
        let rank = |net: &str| {
            let below = here.iter().any(|e| e.net == net && e.side == Side::Top);
            let above = here.iter().any(|e| e.net == net && e.side == Side::Bottom);
            match (below, above) {
                (true, false) => 0,
                (true, true) => 1,
                _ => 2,
            }
        };
        let mut tracks: Vec<String> = ports.iter().filter(|n| here.iter().any(|e| &e.net == *n)).cloned().collect();
        tracks.sort_by_key(|n| rank(n));

        // Risers from both rows in one column would cross unless the lower
        // row's track lies below the upper row's.
        let index = |net: &str| tracks.iter().position(|n| n == net).unwrap();
        for low in here.iter().filter(|e| e.side == Side::Top) {
            for high in here.iter().filter(|e| e.side == Side::Bottom && e.place.column == low.place.column) {
                if low.net != high.net && index(&low.net) > index(&high.net) {
                    return Err(format!(
                        "{}: ends of {} and {} meet in column {} between rows {} and {}",
                        tile.name, low.net, high.net, low.place.column, c, c + 1
                    ));
                }
            }
        }
        channels.push(tracks);
    }
    Ok(channels)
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
    let array = array(tile, row_length(tile)?)?;
    draw_array(tile, &ports, array)
}

fn draw_array(tile: &ResistorTile, ports: &[String], array: Array) -> Result<Drawn, String> {
    let nets: Vec<String> = ports.iter().filter(|p| *p != RAIL).cloned().collect();
    let (rows, columns) = (array.rows.len(), array.rows[0].len());
    let tracks = channel_tracks(tile, &array, ports)?;

    // channel heights and row levels, bottom up
    let gap_below = |c: usize| if c == 0 { RING_GAP } else { TRACK_GAP };
    let gap_above = |c: usize| if c == rows { RING_GAP } else { TRACK_GAP };
    let band = |c: usize| {
        let least = if c == 0 || c == rows { UNIT_TO_RING } else { UNIT_GAP };
        match tracks[c].len() as i64 {
            0 => least,
            count => (gap_below(c) + (count - 1) * TRACK_PITCH + TRACK + gap_above(c)).max(least),
        }
    };
    let mut floors = vec![RING];
    let mut levels = Vec::new();
    let mut y = RING;
    for c in 0..rows {
        y += band(c);
        let body_bottom = y + HEAD_LENGTH;
        let body_top = body_bottom + tile.unit_length_nm;
        levels.push(Level { poly_bottom: y, body_bottom, body_top, poly_top: body_top + HEAD_LENGTH });
        y = body_top + HEAD_LENGTH;
        floors.push(y);
    }
    let top_ring = y + band(rows);

    let width = tile.width_nm;
    let f = Frame { width, pitch: width + UNIT_GAP, x_first: left_margin(nets.len()), levels };
    let poly_right = f.x0(columns - 1) + width;
    let right_ring = poly_right + UNIT_TO_RING;
    let (tile_width, height) = (right_ring + RING, top_ring + RING);
    let (first, last) = (&f.levels[0], &f.levels[rows - 1]);
    let mut cell = Cell::new(&tile.name);

    // units: poly, marker and head contacts
    for row in 0..rows {
        let level = &f.levels[row];
        for column in 0..columns {
            let x0 = f.x0(column);
            let cx = f.centre(column);
            let half = rule::PREC_CONTACT_WIDTH / 2;
            cell.add(Layer::Poly, Rect::new(x0, level.poly_bottom, x0 + width, level.poly_top));
            cell.add(Layer::PolyRes, Rect::new(x0, level.body_bottom, x0 + width, level.body_top));
            cell.add(Layer::Licon, Rect::new(cx - half, level.body_bottom - rule::PREC_CONTACT_LENGTH, cx + half, level.body_bottom));
            cell.add(Layer::Licon, Rect::new(cx - half, level.body_top, cx + half, level.body_top + rule::PREC_CONTACT_LENGTH));
            for side in [Side::Bottom, Side::Top] {
                cell.add(Layer::Li1, f.head_li(Place { row, column }, side));
            }
        }
    }
    let poly = Rect::new(f.x0(0), first.poly_bottom, poly_right, last.poly_top);
    cell.add(Layer::Urpm, poly.grow(rule::RPM_AROUND_PREC));
    cell.add(Layer::Npc, poly.grow(rule::NPC_AROUND_PREC));

    // series jumpers and turns
    for j in &array.jumpers {
        let next = Place { row: j.place.row, column: j.place.column + 1 };
        cell.add(Layer::Li1, f.head_li(j.place, j.side).union(&f.head_li(next, j.side)));
    }
    for t in &array.turns {
        let above = Place { row: t.place.row + 1, column: t.place.column };
        cell.add(Layer::Li1, f.head_li(t.place, Side::Top).union(&f.head_li(above, Side::Bottom)));
    }

    // Dummies at each row end, and the spare slots beside them in the last
    // row, run both heads on li1 sideways into the ring.
    let mut tied = 0;
    for (row, slots) in array.rows.iter().enumerate() {
        let left = slots.iter().take_while(|s| **s == Slot::Dummy).count().min(columns);
        let right = slots.iter().rev().take_while(|s| **s == Slot::Dummy).count().min(columns - left);
        for side in [Side::Bottom, Side::Top] {
            if left > 0 {
                let head = f.head_li(Place { row, column: left - 1 }, side);
                cell.add(Layer::Li1, Rect::new(RING / 2, head.y0, head.x1, head.y1));
            }
            if right > 0 {
                let head = f.head_li(Place { row, column: columns - right }, side);
                cell.add(Layer::Li1, Rect::new(head.x0, head.y0, tile_width - RING / 2, head.y1));
            }
        }
        tied += left + right;
    }
    let dummies = array.rows.iter().flatten().filter(|s| **s == Slot::Dummy).count();
    if tied != dummies {
        return Err(format!("{}: {} of {dummies} dummy units lie away from a row end", tile.name, dummies - tied));
    }

    // signal ends up or down to their tracks on met1
    let track_y = |c: usize, net: &str| -> i64 {
        let t = tracks[c].iter().position(|n| n == net).unwrap() as i64;
        floors[c] + gap_below(c) + TRACK / 2 + t * TRACK_PITCH
    };
    let mut reach: Vec<(String, i64, i64)> = Vec::new();
    for end in &array.ends {
        let c = channel(end);
        let x0 = f.x0(end.place.column);
        if end.net == RAIL && c == 0 {
            cell.add(Layer::Li1, Rect::new(x0, RING / 2, x0 + width, first.poly_bottom));
            continue;
        }
        if end.net == RAIL && c == rows {
            cell.add(Layer::Li1, Rect::new(x0, last.poly_top, x0 + width, top_ring + RING / 2));
            continue;
        }
        let cx = f.centre(end.place.column);
        let (start, span) = f.mcon_start(end.place.row, end.side);
        for i in 0..HEAD_MCONS as i64 {
            let y = start + i * MCON_PITCH;
            cell.add(Layer::Mcon, Rect::new(cx - rule::CONTACT / 2, y, cx + rule::CONTACT / 2, y + rule::CONTACT));
        }
        let ty = track_y(c, &end.net);
        let riser = match end.side {
            Side::Bottom => Rect::new(cx - STRIP / 2, ty - TRACK / 2, cx + STRIP / 2, start + span + rule::MET1_AROUND_MCON),
            Side::Top => Rect::new(cx - STRIP / 2, start - rule::MET1_AROUND_MCON, cx + STRIP / 2, ty + TRACK / 2),
        };
        cell.add(Layer::Met1, riser);
        cell.add(Layer::Via, Rect::centred(cx, ty, rule::VIA, rule::VIA));
        reach.push((end.net.clone(), ty, cx));
    }
    let far = |net: &str, y: i64| reach.iter().filter(|(n, ty, _)| n == net && *ty == y).map(|(_, _, cx)| *cx).max().unwrap();
    let track_ys = |net: &str| {
        let mut ys: Vec<i64> = reach.iter().filter(|(n, _, _)| n == net).map(|(_, y, _)| *y).collect();
        ys.sort();
        ys.dedup();
        ys
    };

    // tracks, straps and pins
    let strap_x = |net: &str| RING + RING_GAP + nets.iter().position(|n| *n == net).unwrap() as i64 * STRAP_PITCH + STRAP / 2;
    for net in &nets {
        let ys = track_ys(net);
        if ys.is_empty() {
            return Err(format!("{}: net {net} reaches no track", tile.name));
        }
        let x = strap_x(net);
        cell.add(Layer::Met1, Rect::new(x - STRAP / 2, ys[0] - TRACK / 2, x + STRAP / 2, ys[ys.len() - 1] + TRACK / 2));
        for (i, &y) in ys.iter().enumerate() {
            let start = if i == 0 { -EDGE } else { x - STRAP / 2 };
            cell.add(Layer::Met2, Rect::new(start, y - TRACK / 2, far(net, y) + TRACK / 2, y + TRACK / 2));
            cell.add(Layer::Via, Rect::centred(x, y, rule::VIA, rule::VIA));
            if i == 0 {
                cell.pin(net, Layer::Met2, Rect::new(-EDGE, y - TRACK / 2, RING, y + TRACK / 2));
            }
        }
    }

    // rail tracks between rows, each onto the ring's left side
    for y in track_ys(RAIL) {
        cell.add(Layer::Met2, Rect::new(0, y - TRACK / 2, far(RAIL, y) + TRACK / 2, y + TRACK / 2));
        cell.add(Layer::Via, Rect::centred(RING / 2, y, rule::VIA, rule::VIA));
    }

    // Ring, with the rail pin on its left side beside the first row. The rows
    // hold no diffusion, so LU.2 and LU.3 ask for no tap strip between them.
    let mut seen = BTreeSet::new();
    for r in [
        Rect::new(0, 0, tile_width, RING),
        Rect::new(0, height - RING, tile_width, height),
        Rect::new(0, 0, RING, height),
        Rect::new(tile_width - RING, 0, tile_width, height),
    ] {
        tap(&mut cell, r, &mut seen);
    }
    let rail_y = snap((first.body_bottom + first.body_top) / 2);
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
    Ok(Drawn { cell, ports: ports.to_vec(), array })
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
    let rows = &drawn.array.rows;
    writeln!(
        text,
        "{}: {} rows of {} slots of one res_xhigh_po unit {w} um by {l} um, a dummy at each row end",
        tile.name,
        rows.len(),
        rows[0].len()
    )
    .unwrap();
    writeln!(text, "rows from the bottom, slots from the left; even rows run left to right, odd rows back").unwrap();
    writeln!(text, "{:<8} {:>9} {:>9} {:>6}  ends", "string", "first", "last", "units").unwrap();
    let at = |p: &Place| format!("{}/{}", p.row, p.column);
    for (i, s) in tile.strings.iter().enumerate() {
        let (first, last) = (&drawn.array.ends[2 * i], &drawn.array.ends[2 * i + 1]);
        writeln!(text, "{:<8} {:>9} {:>9} {:>6}  {} - {}", s.name, at(&first.place), at(&last.place), s.units, s.ends[0], s.ends[1]).unwrap();
    }
    for (row, slots) in rows.iter().enumerate() {
        let held: Vec<String> = (0..tile.strings.len())
            .filter_map(|string| {
                let count = slots.iter().filter(|s| matches!(s, Slot::Unit { string: held, .. } if *held == string)).count();
                (count > 0).then(|| format!("{} {count}", tile.strings[string].name))
            })
            .collect();
        let dummies = slots.iter().filter(|s| **s == Slot::Dummy).count();
        writeln!(text, "row {row}: {}, {dummies} dummies", held.join(", ")).unwrap();
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sizing::design::UnitString;
    use std::collections::BTreeMap;

    fn tile(counts: &[(&str, &str, &str, u32)]) -> ResistorTile {
        ResistorTile {
            name: "resistors".into(),
            width_nm: 690,
            unit_length_nm: 13_340,
            strings: counts.iter().map(|(name, a, b, units)| UnitString { name: name.to_string(), ends: [a.to_string(), b.to_string()], units: *units }).collect(),
        }
    }

    fn buffer() -> ResistorTile {
        tile(&[
            ("rb", "nr", "VSS", 13),
            ("rcn", "ncr", "VSS", 7),
            ("rcp", "VDD", "pcr", 8),
            ("rsu", "VDD", "ns", 71),
            ("rv1", "VDD", "vref", 45),
            ("rv2", "vref", "VSS", 40),
        ])
    }

    fn ends(a: &Array) -> Vec<(usize, usize, Side, &str)> {
        a.ends.iter().map(|e| (e.place.row, e.place.column, e.side, e.net.as_str())).collect()
    }

    // Follows every string head to head through its jumpers and turns.
    fn walk(t: &ResistorTile, a: &Array) {
        let mut links: BTreeMap<(Place, bool), (Place, bool)> = BTreeMap::new();
        let mut link = |p: Place, ps: Side, q: Place, qs: Side| {
            let (p, q) = ((p, ps == Side::Top), (q, qs == Side::Top));
            assert!(links.insert(p, q).is_none() && links.insert(q, p).is_none(), "head {p:?} or {q:?} joined twice");
        };
        for j in &a.jumpers {
            link(j.place, j.side, Place { row: j.place.row, column: j.place.column + 1 }, j.side);
        }
        for turn in &a.turns {
            link(turn.place, Side::Top, Place { row: turn.place.row + 1, column: turn.place.column }, Side::Bottom);
        }
        for (string, s) in t.strings.iter().enumerate() {
            let (first, last) = (&a.ends[2 * string], &a.ends[2 * string + 1]);
            let (mut place, mut top) = (first.place, first.side == Side::Top);
            for index in 0..s.units {
                assert_eq!(a.rows[place.row][place.column], Slot::Unit { string, index });
                if index == 0 {
                    assert!(!links.contains_key(&(place, top)), "{} starts at a joined head", s.name);
                }
                top = !top;
                if index + 1 == s.units {
                    assert_eq!((place, top), (last.place, last.side == Side::Top), "{} ends elsewhere", s.name);
                    assert!(!links.contains_key(&(place, top)), "{} ends at a joined head", s.name);
                } else {
                    let next = links[&(place, top)];
                    (place, top) = next;
                }
            }
        }
    }

    #[test]
    fn one_row_runs_as_a_serpentine() {
        let t = tile(&[("ra", "x", "VSS", 3), ("rb", "VDD", "x", 2)]);
        let a = array(&t, row_length(&t).unwrap()).unwrap();
        assert_eq!((a.rows.len(), a.rows[0].len()), (1, 7));
        assert_eq!((a.rows[0][0], a.rows[0][6]), (Slot::Dummy, Slot::Dummy));
        assert_eq!(ends(&a), vec![(0, 1, Side::Bottom, "x"), (0, 3, Side::Top, "VSS"), (0, 4, Side::Top, "VDD"), (0, 5, Side::Top, "x")]);
        let jumpers: Vec<(usize, Side)> = a.jumpers.iter().map(|j| (j.place.column, j.side)).collect();
        assert_eq!(jumpers, vec![(1, Side::Top), (2, Side::Bottom), (4, Side::Bottom)]);
        assert!(a.turns.is_empty());
        assert_eq!(ports(&t), vec!["x", "VDD", "VSS"]);
        walk(&t, &a);
    }

    #[test]
    fn folded_strings_turn_at_the_row_ends() {
        let t = tile(&[("ra", "x", "VSS", 2), ("rb", "VDD", "x", 5)]);
        let a = array(&t, 3).unwrap();
        assert_eq!(a.rows.len(), 3);
        assert_eq!(a.rows[2], vec![Slot::Dummy, Slot::Unit { string: 1, index: 4 }, Slot::Dummy, Slot::Dummy, Slot::Dummy]);
        assert_eq!(ends(&a), vec![(0, 1, Side::Bottom, "x"), (0, 2, Side::Bottom, "VSS"), (0, 3, Side::Bottom, "VDD"), (2, 1, Side::Top, "x")]);
        let turns: Vec<Place> = a.turns.iter().map(|t| t.place).collect();
        assert_eq!(turns, vec![Place { row: 0, column: 3 }, Place { row: 1, column: 1 }]);
        walk(&t, &a);
    }

    #[test]
    fn even_or_empty_folded_rows_are_refused() {
        let t = tile(&[("ra", "x", "VSS", 2), ("rb", "VDD", "x", 5)]);
        assert!(array(&t, 2).unwrap_err().contains("odd count"));
        assert!(array(&t, 0).is_err());
        assert_eq!(array(&t, 8).unwrap().rows.len(), 1);
    }

    #[test]
    fn fewest_rows_within_the_column() {
        // one net of straps: 58 slots make 71.38 um, 59 make 72.55 um
        let t = tile(&[("ra", "x", "VSS", 56)]);
        assert_eq!(row_length(&t).unwrap(), 56);
        assert_eq!(draw(&t).unwrap().cell.boundary.width(), 71_380);
        let t = tile(&[("ra", "x", "VSS", 57)]);
        assert_eq!(row_length(&t).unwrap(), 29);
        let drawn = draw(&t).unwrap();
        assert_eq!(drawn.array.rows.len(), 2);
        assert!(drawn.cell.boundary.width() <= WIDEST);

        let b = buffer();
        assert_eq!(row_length(&b).unwrap(), 47);
        let drawn = draw(&b).unwrap();
        assert_eq!(drawn.array.rows.len(), 4);
        assert_eq!(drawn.cell.boundary.width(), 64_850);
        walk(&b, &drawn.array);
        assert!(own_rules_faults(&drawn).is_empty(), "{:?}", own_rules_faults(&drawn));
    }

    fn own_rules_faults(drawn: &Drawn) -> Vec<String> {
        crate::layout::own_rules::check(&drawn.cell)
    }

    #[test]
    fn every_unit_is_drawn_with_its_marker() {
        let t = tile(&[("ra", "x", "VSS", 2), ("rb", "VDD", "x", 5)]);
        for active in [7, 3] {
            let drawn = draw_array(&t, &ports(&t), array(&t, active).unwrap()).unwrap();
            let markers: Vec<&Rect> = drawn.cell.shapes.iter().filter(|s| s.layer == Layer::PolyRes).map(|s| &s.rect).collect();
            let rows = drawn.array.rows.len();
            assert_eq!(markers.len(), rows * (active + 2));
            assert!(markers.iter().all(|m| m.width() == 690 && m.height() == 13_340));
            let pins: BTreeSet<&str> = drawn.cell.pins.iter().map(|p| p.net.as_str()).collect();
            assert_eq!(pins, BTreeSet::from(["x", "VDD", "VSS"]));
            assert!(drawn.cell.pins.iter().all(|p| p.rect.x0 == drawn.cell.boundary.x0 && p.layer == Layer::Met2));
            assert!(own_rules_faults(&drawn).is_empty(), "{:?}", own_rules_faults(&drawn));
        }
    }

    #[test]
    fn crossing_risers_are_refused() {
        // column 3 sends u down and v up into the channel over the first
        // row, column 2 sends v down and u up, so no track order serves both
        let t = tile(&[("r0", "g", "h", 1), ("r1", "v", "g", 1), ("r2", "g", "u", 1), ("r3", "v", "g", 1), ("r4", "g", "u", 1), ("r5", "h", "g", 1)]);
        let message = draw_array(&t, &ports(&t), array(&t, 3).unwrap()).err().unwrap();
        assert!(message.contains("ends of u and v meet in column 3 between rows 1 and 2"), "{message}");
    }

    #[test]
    fn dummy_inside_a_row_is_refused() {
        let t = tile(&[("ra", "x", "VSS", 2), ("rb", "VDD", "x", 5)]);
        let mut a = array(&t, 3).unwrap();
        a.rows[1][2] = Slot::Dummy;
        let message = draw_array(&t, &ports(&t), a).err().unwrap();
        assert!(message.contains("1 of 9 dummy units lie away from a row end"), "{message}");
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
