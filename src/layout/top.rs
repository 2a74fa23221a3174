// ----------------------------------------------------------------------------
// top.rs           the buffer's top cell, routed and ringed
// ----------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;

use crate::blocks::dac_buffer::PORTS;
use crate::kit::recipe::{EDGE, GUARD_GAP, GUARD_TIE, LOCAL_TRACK, LOCAL_TRACK_INSET, RING, RING_LICON_PITCH, SUPPLY_TRACK};
use crate::kit::{rule, Layer};
use crate::layout::column::{self, Track};
use crate::layout::geometry::{Cell, Pin, Rect};

pub const NAME: &str = "dac_buffer";

// ----------------------------------------------------------------------------
// Floorplan
// ----------------------------------------------------------------------------

// Column order, bottom to top. The bias and the resistors sit at the bottom,
// where their slow nets do no harm. The NMOS cascodes end below the Miller
// tile so fn2 stays short.
//
// fp2, the PMOS-side cascode source, is kept out of the channel because each
// 0.1 pF on it costs more than 1 dB of gain margin. Its four tiles (miller,
// nmos_pair, pmos_cascodes, pmos_sources) sit next to one another, and their
// fp2 pins are joined by one short met3 track of its own over the tiles' left
// margin, just right of the channel. The end tiles of that group are turned
// over where that brings their fp2 pin toward the group: the Miller tile is
// turned, so ccp and its fp2 pin face nmos_pair above it.
pub const COLUMN: [&str; 11] = [
    "bias",
    "resistors",
    "pmos_pair",
    "nmos_sources",
    "nmos_cascodes",
    "miller",
    "nmos_pair",
    "pmos_cascodes",
    "pmos_sources",
    "output_pmos",
    "output_nmos",
];

pub const LOCAL_NET: &str = "fp2";
pub const LOCAL_TILES: [&str; 4] = ["miller", "nmos_pair", "pmos_cascodes", "pmos_sources"];

pub const SUPPLIES: [&str; 2] = ["VDD", "VSS"];

#[derive(Clone, Debug)]
pub struct Placed {
    pub name: String,
    pub boundary: Rect,
    pub flipped: bool,
    // the tile's pins where they now lie
    pub pins: Vec<Pin>,
}

#[derive(Clone, Debug)]
pub struct Top {
    pub cell: Cell,
    pub placed: Vec<Placed>,
    pub tracks: Vec<Track>,
    pub runs: Vec<Track>,
    pub local: Rect,
    pub channel: Rect,
    // the guard ring's tap, outside and inside edges
    pub ring: Option<(Rect, Rect)>,
}

// ----------------------------------------------------------------------------
// Build
// ----------------------------------------------------------------------------

pub fn build(tiles: &[Cell]) -> Result<Top, String> {
    let mut by_name: BTreeMap<&str, &Cell> = BTreeMap::new();
    for tile in tiles {
        if !COLUMN.contains(&tile.name.as_str()) {
            return Err(format!("{NAME}: tile {} has no place in the floorplan", tile.name));
        }
        if by_name.insert(&tile.name, tile).is_some() {
            return Err(format!("{NAME}: tile {} is given twice", tile.name));
        }
    }
    if let Some(name) = COLUMN.iter().find(|n| !by_name.contains_key(*n)) {
        return Err(format!("{NAME}: tile {name} is missing"));
    }
    let order = COLUMN;

    // the local group in one run, its end tiles turned toward it
    let group: Vec<usize> = order.iter().enumerate().filter(|(_, n)| LOCAL_TILES.contains(n)).map(|(k, _)| k).collect();
    let (first, last) = (group[0], group[group.len() - 1]);
    if last - first + 1 != group.len() {
        return Err(format!("{NAME}: the tiles on {LOCAL_NET} are not next to one another"));
    }
    let mut cells: Vec<Cell> = Vec::new();
    let mut flips = Vec::new();
    let mut local_pins: Vec<(usize, Pin)> = Vec::new();
    for (k, name) in order.iter().enumerate() {
        let mut cell = by_name[name].clone();
        let mut flip = false;
        if group.contains(&k) {
            let pins: Vec<&Pin> = cell.pins.iter().filter(|p| p.net == LOCAL_NET).collect();
            if pins.len() != 1 {
                return Err(format!("{NAME}: tile {name} has {} {LOCAL_NET} pins, not one", pins.len()));
            }
            let (_, pin_y) = pins[0].rect.centre();
            let (_, middle) = cell.boundary.centre();
            flip = (k == first && k != last && pin_y < middle) || (k == last && k != first && pin_y > middle);
            if flip {
                cell = cell.flipped();
            }
            let taken: Vec<Pin> = cell.pins.iter().filter(|p| p.net == LOCAL_NET).cloned().collect();
            cell.pins.retain(|p| p.net != LOCAL_NET);
            local_pins.extend(taken.into_iter().map(|p| (k, p)));
        }
        flips.push(flip);
        cells.push(cell);
    }

    // column with wide supply tracks
    let wide: Vec<(&str, i64)> = SUPPLIES.iter().map(|s| (*s, SUPPLY_TRACK)).collect();
    let built = column::stack_with(NAME, &cells, &PORTS, &wide)?;
    let tie = built.cell.pins.iter().find(|p| p.net == "VSS").map(|p| p.rect).ok_or(format!("{NAME}: VSS does not leave the column"))?;
    let mut cell = built.cell;
    cell.shapes.retain(|s| s.layer != Layer::Boundary);
    let shift: Vec<(i64, i64)> = cells.iter().zip(&built.origins).map(|(c, (x, y))| (x - c.boundary.x0, y - c.boundary.y0)).collect();

    // local track over the left margin of its tiles
    let x = built.channel_width + LOCAL_TRACK_INSET;
    let mut low = i64::MAX;
    let mut high = i64::MIN;
    for (k, pin) in &local_pins {
        let (dx, dy) = shift[*k];
        let rect = pin.rect.moved(dx, dy);
        if rect.x0 != built.channel_width || rect.x1 < x + LOCAL_TRACK || rect.height() < rule::VIA2 + 2 * rule::MET2_AROUND_VIA2 {
            return Err(format!("{NAME}: the {LOCAL_NET} pin of {} cannot take the local track", order[*k]));
        }
        let (_, cy) = rect.centre();
        let cy = cy.div_euclid(rule::GRID) * rule::GRID;
        cell.add(Layer::Via2, Rect::centred(x + LOCAL_TRACK / 2, cy, rule::VIA2, rule::VIA2));
        low = low.min(rect.y0);
        high = high.max(rect.y1);
    }
    let local = Rect::new(x, low, x + LOCAL_TRACK, high);
    cell.add(Layer::Met3, local);

    // supplies labelled along their whole tracks, the other ports where they leave
    let channel = Rect::new(0, 0, built.channel_width, cell.boundary.y1);
    cell.pins.retain(|p| !SUPPLIES.contains(&p.net.as_str()));
    for supply in SUPPLIES {
        let track = built.tracks.iter().find(|t| t.net == supply).unwrap();
        cell.pin(supply, Layer::Met3, track.rect);
    }

    let mut placed = Vec::new();
    for (k, name) in order.iter().enumerate() {
        let (dx, dy) = shift[k];
        let mut pins: Vec<Pin> = by_name[name].pins.clone();
        if flips[k] {
            pins = by_name[name].flipped().pins;
        }
        pins.iter_mut().for_each(|p| p.rect = p.rect.moved(dx, dy));
        placed.push(Placed { name: name.to_string(), boundary: cells[k].boundary.moved(dx, dy), flipped: flips[k], pins });
    }

    // one hvi over the tiles and the channel
    cell.boundary = hull(&cell);
    cell.add(Layer::Hvi, cell.boundary);
    let ring: Option<(Rect, Rect)> = guard_ring(&mut cell, &tie);

    // origin at the boundary's lower left corner
    let (dx, dy) = (-cell.boundary.x0, -cell.boundary.y0);
    cell = cell.moved(dx, dy);
    cell.add(Layer::Boundary, cell.boundary);
    for p in &mut placed {
        p.boundary = p.boundary.moved(dx, dy);
        p.pins.iter_mut().for_each(|pin| pin.rect = pin.rect.moved(dx, dy));
    }
    let tracks = built.tracks.iter().map(|t| Track { net: t.net.clone(), rect: t.rect.moved(dx, dy) }).collect();
    let runs = built.runs.iter().map(|t| Track { net: t.net.clone(), rect: t.rect.moved(dx, dy) }).collect();
    let ring = ring.map(|(outer, inner)| (outer.moved(dx, dy), inner.moved(dx, dy)));

    let top = Top {
        cell,
        placed,
        tracks,
        runs,
        local: local.moved(dx, dy),
        channel: channel.moved(dx, dy),
        ring,
    };
    let faults = check_routing(&top.cell, &top.all_pins());
    if !faults.is_empty() {
        return Err(format!("{NAME}: routing faults:\n  {}", faults.join("\n  ")));
    }
    Ok(top)
}

impl Top {
    // every tile's pins and the top cell's own
    pub fn all_pins(&self) -> Vec<Pin> {
        let mut pins: Vec<Pin> = self.placed.iter().flat_map(|p| p.pins.clone()).collect();
        pins.extend(self.cell.pins.clone());
        pins
    }
}

fn hull(cell: &Cell) -> Rect {
    let mut rects = cell.shapes.iter().map(|s| s.rect).chain(cell.pins.iter().map(|p| p.rect));
    let first = rects.next().unwrap_or(cell.boundary);
    rects.fold(first, |all, r| all.union(&r))
}

// ----------------------------------------------------------------------------
// Guard ring
// ----------------------------------------------------------------------------

// The outer P+ tap ring on li1 and met1, tied to the VSS run at tie through a
// met1 spur and a via, under an hvi of its own. Every part of the ring is
// drawn here and nowhere else. Returns the tap's outer and inner edges.
fn guard_ring(cell: &mut Cell, tie: &Rect) -> Option<(Rect, Rect)> {
    let opening = hull(cell).grow(GUARD_GAP);
    let outer = opening.grow(RING);
    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, opening.y0),
        Rect::new(outer.x0, opening.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, opening.y0, opening.x0, opening.y1),
        Rect::new(opening.x1, opening.y0, outer.x1, opening.y1),
    ];
    for side in sides {
        cell.add(Layer::Tap, side);
        cell.add(Layer::Psdm, side.grow(rule::IMPLANT_AROUND_DIFF));
        cell.add(Layer::Li1, side);
        cell.add(Layer::Met1, side);
    }

    // contacts along the ring's centre line, corners once
    let (left, right) = (outer.x0 + RING / 2, outer.x1 - RING / 2);
    let (bottom, top) = (outer.y0 + RING / 2, outer.y1 - RING / 2);
    let mut centres = Vec::new();
    for x in spaced(left, right) {
        centres.push((x, bottom));
        centres.push((x, top));
    }
    let inner: Vec<i64> = spaced(bottom, top).into_iter().filter(|y| *y != bottom && *y != top).collect();
    for y in inner {
        centres.push((left, y));
        centres.push((right, y));
    }
    for (x, y) in centres {
        let contact = Rect::centred(x, y, rule::CONTACT, rule::CONTACT);
        cell.add(Layer::Licon, contact);
        cell.add(Layer::Mcon, contact);
    }

    // tie: met1 spur off the ring, a via, met2 on to the VSS run
    let (_, cy) = tie.centre();
    let spur = Rect::new(opening.x0, cy - GUARD_TIE / 2, opening.x0 + GUARD_TIE, cy + GUARD_TIE / 2);
    cell.add(Layer::Met1, spur);
    let (vx, vy) = spur.centre();
    cell.add(Layer::Via, Rect::centred(vx, vy, rule::VIA, rule::VIA));
    cell.add(Layer::Met2, Rect::new(spur.x0, spur.y0, tie.x1, spur.y1));

    cell.add(Layer::Hvi, outer.grow(rule::HVI_AROUND_DIFF));
    cell.boundary = outer.grow(EDGE);
    Some((outer, opening))
}

// Centres from start to end, both included, at least the ring's contact
// pitch apart and on the grid
fn spaced(start: i64, end: i64) -> Vec<i64> {
    let span = end - start;
    let count = span / RING_LICON_PITCH + 1;
    if count < 2 {
        return vec![start];
    }
    (0..count).map(|i| start + (i * span / (count - 1)).div_euclid(rule::GRID) * rule::GRID).collect()
}

// ----------------------------------------------------------------------------
// Routing check
// ----------------------------------------------------------------------------

fn root(parent: &mut [usize], mut i: usize) -> usize {
    while parent[i] != i {
        parent[i] = parent[parent[i]];
        i = parent[i];
    }
    i
}

// Met2 and met3 joined by touching on one layer or by a via2 lying in both.
// Returns each shape and the index of its group.
pub fn groups(cell: &Cell) -> (Vec<(Layer, Rect)>, Vec<usize>) {
    let metal: Vec<(Layer, Rect)> = cell.shapes.iter().filter(|s| matches!(s.layer, Layer::Met2 | Layer::Met3)).map(|s| (s.layer, s.rect)).collect();
    let mut parent: Vec<usize> = (0..metal.len()).collect();
    let mut order: Vec<usize> = (0..metal.len()).collect();
    order.sort_by_key(|&i| metal[i].1.x0);
    for (a, &i) in order.iter().enumerate() {
        for &j in &order[a + 1..] {
            if metal[j].1.x0 > metal[i].1.x1 {
                break;
            }
            if metal[i].0 == metal[j].0 && metal[i].1.touches(&metal[j].1) {
                let (ri, rj) = (root(&mut parent, i), root(&mut parent, j));
                parent[ri] = rj;
            }
        }
    }
    for via in cell.shapes.iter().filter(|s| s.layer == Layer::Via2) {
        let holding: Vec<usize> = (0..metal.len()).filter(|&k| metal[k].1.contains(&via.rect)).collect();
        for pair in holding.windows(2) {
            let (ri, rj) = (root(&mut parent, pair[0]), root(&mut parent, pair[1]));
            parent[ri] = rj;
        }
    }
    let roots = (0..metal.len()).map(|i| root(&mut parent, i)).collect();
    (metal, roots)
}

// Every short and open among the pins: a group of metal holding two nets,
// a net split over two groups, a pin on no metal of its layer, and a via2
// with met2 or met3 missing
pub fn check_routing(cell: &Cell, pins: &[Pin]) -> Vec<String> {
    let mut faults = Vec::new();
    if pins.is_empty() {
        faults.push(format!("{}: no pins to check", cell.name));
    }
    let (metal, roots) = groups(cell);
    for via in cell.shapes.iter().filter(|s| s.layer == Layer::Via2) {
        for layer in [Layer::Met2, Layer::Met3] {
            if !metal.iter().any(|(l, r)| *l == layer && r.contains(&via.rect)) {
                faults.push(format!("{}: via2 at {:?} has no {layer:?} over it", cell.name, via.rect));
            }
        }
    }

    let mut nets_of: BTreeMap<usize, BTreeSet<&str>> = BTreeMap::new();
    let mut groups_of: BTreeMap<&str, BTreeSet<usize>> = BTreeMap::new();
    for pin in pins {
        let under: Vec<usize> = (0..metal.len()).filter(|&k| metal[k].0 == pin.layer && metal[k].1.overlaps(&pin.rect)).collect();
        if under.is_empty() {
            faults.push(format!("{}: pin {} at {:?} lies on no {:?}", cell.name, pin.net, pin.rect, pin.layer));
        }
        for k in under {
            nets_of.entry(roots[k]).or_default().insert(&pin.net);
            groups_of.entry(&pin.net).or_default().insert(roots[k]);
        }
    }
    for nets in nets_of.values().filter(|n| n.len() > 1) {
        faults.push(format!("{}: nets {} are shorted on met2 or met3", cell.name, nets.iter().copied().collect::<Vec<_>>().join(", ")));
    }
    for (net, found) in groups_of.iter().filter(|(_, g)| g.len() > 1) {
        faults.push(format!("{}: net {net} is split over {} pieces of met2 and met3", cell.name, found.len()));
    }
    faults
}

// ----------------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------------

pub fn report(top: &Top) -> String {
    let um = |nm: i64| nm as f64 / 1000.0;
    let b = top.cell.boundary;
    let mut text = String::new();
    writeln!(text, "{NAME}: {:.3} by {:.3} um, {:.1} um2", um(b.width()), um(b.height()), top.cell.area_um2()).unwrap();
    writeln!(text, "channel {:.3} um wide, {} met3 tracks, supplies {:.3} um wide", um(top.channel.width()), top.tracks.len(), um(SUPPLY_TRACK)).unwrap();
    if let Some((outer, inner)) = top.ring {
        writeln!(text, "guard ring outside {:.3} by {:.3} um, inside {:.3} by {:.3} um", um(outer.width()), um(outer.height()), um(inner.width()), um(inner.height())).unwrap();
    }
    writeln!(text, "\ntile            x um      y um      width     height    placed").unwrap();
    for p in &top.placed {
        let r = p.boundary;
        let how = if p.flipped { "turned over" } else { "as drawn" };
        writeln!(text, "{:<14} {:>9.3} {:>9.3} {:>9.3} {:>9.3}  {how}", p.name, um(r.x0), um(r.y0), um(r.width()), um(r.height())).unwrap();
    }
    writeln!(text, "\nTrack x and span, met3 length and the met2 run from each pin, in um").unwrap();
    writeln!(text, "net            x         from y    to y      met3      met2").unwrap();
    for t in &top.tracks {
        let r = t.rect;
        let met2: i64 = top.runs.iter().filter(|run| run.net == t.net).map(|run| run.rect.width()).sum();
        writeln!(text, "{:<14} {:>9.3} {:>9.3} {:>9.3} {:>9.3} {:>9.3}", t.net, um(r.x0), um(r.y0), um(r.y1), um(r.height()), um(met2)).unwrap();
    }
    let r = top.local;
    writeln!(text, "{:<14} {:>9.3} {:>9.3} {:>9.3} {:>9.3} {:>9.3}  local track", LOCAL_NET, um(r.x0), um(r.y0), um(r.y1), um(r.height()), 0.0).unwrap();
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;
    use std::sync::OnceLock;

    use crate::layout::{own_rules, tiles};
    use crate::sizing::design;

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    fn tile_cells() -> &'static Vec<Cell> {
        static CELLS: OnceLock<Vec<Cell>> = OnceLock::new();
        CELLS.get_or_init(|| {
            let tiles = design::load_tiles(Path::new("tests/cases/sizes_tiles.toml")).unwrap();
            tiles::build(&tiles).unwrap().into_iter().map(|v| v.cell).collect()
        })
    }

    fn top() -> &'static Top {
        static TOP: OnceLock<Top> = OnceLock::new();
        TOP.get_or_init(|| build(tile_cells()).unwrap())
    }

    fn rects(cell: &Cell, layer: Layer) -> Vec<Rect> {
        cell.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    }

    // group of the metal under a pin
    fn group_of(metal: &[(Layer, Rect)], roots: &[usize], pin: &Pin) -> Option<usize> {
        (0..metal.len()).find(|&k| metal[k].0 == pin.layer && metal[k].1.overlaps(&pin.rect)).map(|k| roots[k])
    }

    fn group_of_rect(metal: &[(Layer, Rect)], roots: &[usize], layer: Layer, rect: &Rect) -> usize {
        roots[(0..metal.len()).find(|&k| metal[k] == (layer, *rect)).unwrap()]
    }

    // ------------------------------------------------------------------------
    // Floorplan
    // ------------------------------------------------------------------------

    #[test]
    fn every_tile_is_placed_once_and_none_overlap() {
        let top = top();
        let mut names: Vec<&str> = top.placed.iter().map(|p| p.name.as_str()).collect();
        let given: Vec<&str> = tile_cells().iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names.len(), given.len());
        names.sort();
        let mut wanted = given.clone();
        wanted.sort();
        assert_eq!(names, wanted);

        for (i, a) in top.placed.iter().enumerate() {
            for b in &top.placed[i + 1..] {
                assert!(!a.boundary.overlaps(&b.boundary), "{} and {} overlap", a.name, b.name);
            }
            assert!(!a.boundary.overlaps(&top.channel), "{} lies in the channel", a.name);
        }
    }

    #[test]
    fn placed_tiles_keep_their_size_and_order() {
        let top = top();
        let names: Vec<&str> = top.placed.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, COLUMN);
        for (p, below) in top.placed.iter().skip(1).zip(&top.placed) {
            assert!(p.boundary.y0 >= below.boundary.y1, "{} sits below {}", p.name, below.name);
        }
        for p in &top.placed {
            let given = tile_cells().iter().find(|c| c.name == p.name).unwrap();
            assert_eq!((p.boundary.width(), p.boundary.height()), (given.boundary.width(), given.boundary.height()), "{}", p.name);
            assert_eq!(p.boundary.x0, top.channel.x1, "{} off the channel edge", p.name);
        }
    }

    #[test]
    fn local_tiles_sit_together_with_fp2_off_the_channel() {
        let top = top();
        assert!(top.tracks.iter().all(|t| t.net != LOCAL_NET), "{LOCAL_NET} has a channel track");
        assert!(top.local.x0 >= top.channel.x1 + LOCAL_TRACK_INSET);

        let at: Vec<usize> = LOCAL_TILES.iter().map(|n| top.placed.iter().position(|p| p.name == *n).unwrap()).collect();
        let (low, high) = (*at.iter().min().unwrap(), *at.iter().max().unwrap());
        assert_eq!(high - low + 1, LOCAL_TILES.len(), "the tiles on {LOCAL_NET} are apart");

        // the route runs from the lowest to the highest fp2 pin and no further
        let pins: Vec<Rect> = top.placed.iter().flat_map(|p| &p.pins).filter(|p| p.net == LOCAL_NET).map(|p| p.rect).collect();
        assert_eq!(pins.len(), LOCAL_TILES.len());
        assert_eq!(top.local.y0, pins.iter().map(|r| r.y0).min().unwrap());
        assert_eq!(top.local.y1, pins.iter().map(|r| r.y1).max().unwrap());
        let spanned: i64 = top.placed[low..=high].iter().map(|p| p.boundary.height()).sum();
        assert!(top.local.height() < spanned * 3 / 4, "local route {} nm over {} nm of tiles", top.local.height(), spanned);

        // the Miller tile is turned so ccp and fp2 face the group
        let miller = top.placed.iter().find(|p| p.name == "miller").unwrap();
        assert!(miller.flipped);
        let fp2 = miller.pins.iter().find(|p| p.net == LOCAL_NET).unwrap();
        assert!(miller.boundary.y1 - fp2.rect.y1 < 3000);
    }

    #[test]
    fn every_pin_reaches_its_track_or_the_local_route() {
        let top = top();
        let (metal, roots) = groups(&top.cell);
        let mut pins_of: BTreeMap<&str, usize> = BTreeMap::new();
        for pin in top.placed.iter().flat_map(|p| &p.pins) {
            *pins_of.entry(&pin.net).or_default() += 1;
        }
        for p in &top.placed {
            for pin in &p.pins {
                let group = group_of(&metal, &roots, pin).unwrap_or_else(|| panic!("{} pin {} on no metal", p.name, pin.net));
                if pin.net == LOCAL_NET {
                    assert_eq!(group, group_of_rect(&metal, &roots, Layer::Met3, &top.local), "{} pin {}", p.name, pin.net);
                } else if let Some(track) = top.tracks.iter().find(|t| t.net == pin.net) {
                    assert_eq!(group, group_of_rect(&metal, &roots, Layer::Met3, &track.rect), "{} pin {}", p.name, pin.net);
                } else {
                    assert_eq!(pins_of[pin.net.as_str()], 1, "{} pin {} reaches nothing", p.name, pin.net);
                }
            }
        }
        for port in PORTS {
            let pin = top.cell.pins.iter().find(|p| p.net == port).unwrap_or_else(|| panic!("no {port} pin"));
            let track = top.tracks.iter().find(|t| t.net == port).unwrap();
            assert_eq!(group_of(&metal, &roots, pin), Some(group_of_rect(&metal, &roots, Layer::Met3, &track.rect)), "{port}");
        }
    }

    #[test]
    fn routing_has_no_short_and_keeps_its_spacing() {
        let top = top();
        assert_eq!(check_routing(&top.cell, &top.all_pins()), Vec::<String>::new());
        let (metal, roots) = groups(&top.cell);
        for layer in [Layer::Met2, Layer::Met3] {
            let least = if layer == Layer::Met2 { rule::MET2_SPACE } else { rule::MET3_SPACE };
            let mut order: Vec<usize> = (0..metal.len()).filter(|&k| metal[k].0 == layer).collect();
            order.sort_by_key(|&k| metal[k].1.x0);
            for (a, &i) in order.iter().enumerate() {
                for &j in &order[a + 1..] {
                    if metal[j].1.x0 > metal[i].1.x1 + least {
                        break;
                    }
                    if roots[i] != roots[j] {
                        let apart = own_rules::gap(&metal[i].1, &metal[j].1);
                        assert!(apart >= least as f64, "{layer:?} {:?} and {:?} {apart} nm apart", metal[i].1, metal[j].1);
                    }
                }
            }
        }
    }

    #[test]
    fn supplies_are_wide_tracks_labelled_whole() {
        let top = top();
        for supply in SUPPLIES {
            let track = top.tracks.iter().find(|t| t.net == supply).unwrap();
            assert_eq!(track.rect.width(), SUPPLY_TRACK);
            let pin = top.cell.pins.iter().find(|p| p.net == supply).unwrap();
            assert_eq!((pin.layer, pin.rect), (Layer::Met3, track.rect));
        }
        let labelled: BTreeSet<&str> = top.cell.pins.iter().map(|p| p.net.as_str()).collect();
        assert_eq!(labelled, BTreeSet::from(PORTS));
        assert_eq!(top.cell.pins.len(), PORTS.len());
    }

    // ------------------------------------------------------------------------
    // Guard ring
    // ------------------------------------------------------------------------

    #[test]
    fn ring_encloses_every_tile_and_shape() {
        let top = top();
        let (outer, opening) = top.ring.unwrap();
        assert_eq!(outer, opening.grow(RING));
        for p in &top.placed {
            assert!(opening.grow(-GUARD_GAP).contains(&p.boundary), "{} reaches the ring", p.name);
        }
        for pin in &top.cell.pins {
            assert!(opening.contains(&pin.rect), "pin {}", pin.net);
        }
        let ring_layers = [Layer::Tap, Layer::Psdm, Layer::Li1, Layer::Met1, Layer::Licon, Layer::Mcon, Layer::Hvi, Layer::Boundary];
        for shape in &top.cell.shapes {
            if !ring_layers.contains(&shape.layer) {
                assert!(opening.contains(&shape.rect), "{:?} {:?} outside the ring", shape.layer, shape.rect);
            }
        }
        assert!(top.cell.boundary.contains(&outer.grow(rule::HVI_AROUND_DIFF)));
        assert_eq!((top.cell.boundary.x0, top.cell.boundary.y0), (0, 0));
    }

    #[test]
    fn ring_is_closed_with_contacts_and_tied_to_vss() {
        let top = top();
        let (outer, opening) = top.ring.unwrap();
        let taps: Vec<Rect> = rects(&top.cell, Layer::Tap).into_iter().filter(|r| outer.contains(r) && !opening.contains(r)).collect();
        assert_eq!(taps.len(), 4);
        for side in &taps {
            assert!(own_rules::covered(side, &rects(&top.cell, Layer::Li1)));
            assert!(own_rules::covered(side, &rects(&top.cell, Layer::Met1)));
            assert!(own_rules::covered(&side.grow(rule::IMPLANT_AROUND_DIFF), &rects(&top.cell, Layer::Psdm)));
            assert!(own_rules::covered(&side.grow(rule::HVI_AROUND_DIFF), &rects(&top.cell, Layer::Hvi)));
        }
        let contacts: Vec<Rect> = rects(&top.cell, Layer::Licon).into_iter().filter(|r| taps.iter().any(|t| t.grow(-rule::TAP_AROUND_LICON).contains(r))).collect();
        // each side loses less than one contact pitch to rounding
        let centre_line = 2 * (outer.width() + outer.height() - 2 * RING);
        assert!(contacts.len() as i64 >= centre_line / RING_LICON_PITCH - 4, "{} contacts", contacts.len());
        for (i, a) in contacts.iter().enumerate() {
            for b in &contacts[i + 1..] {
                assert!(own_rules::gap(a, b) >= rule::LICON_SPACE as f64, "{a:?} {b:?}");
            }
        }

        // the tie: met1 spur on the ring, its via, met2 onto the VSS track's group
        let vias: Vec<Rect> = rects(&top.cell, Layer::Via).into_iter().filter(|v| v.x1 < top.channel.x0).collect();
        assert_eq!(vias.len(), 1);
        let spur = rects(&top.cell, Layer::Met1).into_iter().find(|m| m.contains(&vias[0]) && m.x0 == opening.x0).unwrap();
        assert!(spur.touches(&taps.iter().find(|t| t.x1 == opening.x0).unwrap()));
        let (metal, roots) = groups(&top.cell);
        let landing = (0..metal.len()).find(|&k| metal[k].0 == Layer::Met2 && metal[k].1.contains(&vias[0])).unwrap();
        let vss = top.tracks.iter().find(|t| t.net == "VSS").unwrap();
        assert_eq!(roots[landing], group_of_rect(&metal, &roots, Layer::Met3, &vss.rect));
    }

    #[test]
    fn top_keeps_the_unchecked_rules() {
        assert_eq!(own_rules::check(&top().cell), Vec::<String>::new());
    }

    #[test]
    fn ring_contacts_are_spaced_on_the_grid() {
        assert_eq!(spaced(0, 0), vec![0]);
        assert_eq!(spaced(0, RING_LICON_PITCH - 5), vec![0]);
        assert_eq!(spaced(0, RING_LICON_PITCH), vec![0, RING_LICON_PITCH]);
        let many = spaced(300, 100_300);
        assert_eq!((many[0], *many.last().unwrap()), (300, 100_300));
        for pair in many.windows(2) {
            assert!(pair[1] - pair[0] >= RING_LICON_PITCH - rule::GRID && pair[1] - pair[0] < 2 * RING_LICON_PITCH);
            assert_eq!(pair[1] % rule::GRID, 0);
        }
    }

    // ------------------------------------------------------------------------
    // Refusals
    // ------------------------------------------------------------------------

    #[test]
    fn unknown_doubled_and_missing_tiles_are_refused() {
        let mut stranger = tile_cells().clone();
        stranger[0].name = "stranger".into();
        assert!(build(&stranger).unwrap_err().contains("no place in the floorplan"));

        let mut doubled = tile_cells().clone();
        doubled.push(doubled[0].clone());
        assert!(build(&doubled).unwrap_err().contains("given twice"));

        for name in ["pmos_cascodes", "resistors"] {
            let without: Vec<Cell> = tile_cells().iter().filter(|c| c.name != name).cloned().collect();
            assert!(build(&without).unwrap_err().contains(&format!("tile {name} is missing")));
        }

        let mut no_fp2 = tile_cells().clone();
        no_fp2.iter_mut().find(|c| c.name == "nmos_pair").unwrap().pins.retain(|p| p.net != LOCAL_NET);
        assert!(build(&no_fp2).unwrap_err().contains("nmos_pair has 0 fp2 pins"));
    }

    // ------------------------------------------------------------------------
    // Routing check
    // ------------------------------------------------------------------------

    fn bare(metal: &[(Layer, Rect)], vias: &[Rect]) -> Cell {
        let mut cell = Cell::new("case");
        for (layer, rect) in metal {
            cell.add(*layer, *rect);
        }
        for via in vias {
            cell.add(Layer::Via2, *via);
        }
        cell
    }

    fn pin(net: &str, layer: Layer, rect: Rect) -> Pin {
        Pin { net: net.into(), layer, rect }
    }

    // two met2 runs joined by a met3 track
    fn joined() -> (Cell, Vec<Pin>) {
        let low = Rect::new(0, 0, 2000, 400);
        let high = Rect::new(0, 3000, 2000, 3400);
        let track = Rect::new(1000, 0, 1400, 3400);
        let vias = [Rect::centred(1200, 200, 200, 200), Rect::centred(1200, 3200, 200, 200)];
        let cell = bare(&[(Layer::Met2, low), (Layer::Met2, high), (Layer::Met3, track)], &vias);
        (cell, vec![pin("A", Layer::Met2, Rect::new(0, 0, 400, 400)), pin("A", Layer::Met2, Rect::new(0, 3000, 400, 3400))])
    }

    #[test]
    fn joined_pins_pass_in_either_order() {
        let (cell, mut pins) = joined();
        assert_eq!(check_routing(&cell, &pins), Vec::<String>::new());
        pins.reverse();
        assert_eq!(check_routing(&cell, &pins), Vec::<String>::new());
        let mut turned = cell.clone();
        turned.shapes.reverse();
        assert_eq!(check_routing(&turned, &pins), Vec::<String>::new());
    }

    #[test]
    fn a_short_is_found_in_either_order() {
        let (mut cell, mut pins) = joined();
        cell.add(Layer::Met2, Rect::new(0, 400, 2000, 800));
        pins.push(pin("B", Layer::Met2, Rect::new(0, 400, 400, 800)));
        let faults = check_routing(&cell, &pins);
        assert!(faults.iter().any(|f| f.contains("nets A, B are shorted")), "{faults:?}");
        pins.reverse();
        assert!(check_routing(&cell, &pins).iter().any(|f| f.contains("nets A, B are shorted")));

        // one grid step apart is no short
        let (mut apart, mut pins) = joined();
        apart.add(Layer::Met2, Rect::new(0, 405, 2000, 800));
        pins.push(pin("B", Layer::Met2, Rect::new(0, 405, 400, 800)));
        assert_eq!(check_routing(&apart, &pins), Vec::<String>::new());
    }

    #[test]
    fn an_open_and_a_lone_via_are_found() {
        let (mut cell, pins) = joined();
        cell.shapes.retain(|s| !(s.layer == Layer::Via2 && s.rect.y0 > 1000));
        let faults = check_routing(&cell, &pins);
        assert!(faults.iter().any(|f| f.contains("net A is split over 2 pieces")), "{faults:?}");

        // a via2 reaching just past its met3
        let (mut cell, pins) = joined();
        cell.add(Layer::Via2, Rect::new(1205, 100, 1405, 300));
        let faults = check_routing(&cell, &pins);
        assert!(faults.len() == 1 && faults[0].contains("has no Met3 over it"), "{faults:?}");
    }

    #[test]
    fn missing_metal_and_no_pins_fail() {
        let (cell, mut pins) = joined();
        pins.push(pin("C", Layer::Met2, Rect::new(5000, 0, 5400, 400)));
        assert!(check_routing(&cell, &pins).iter().any(|f| f.contains("pin C") && f.contains("lies on no")));
        let on_met3 = vec![pin("A", Layer::Met3, Rect::new(0, 0, 400, 400))];
        assert!(check_routing(&cell, &on_met3).iter().any(|f| f.contains("lies on no")));
        assert!(check_routing(&cell, &[]).iter().any(|f| f.contains("no pins")));
        assert!(!check_routing(&Cell::new("empty"), &[]).is_empty());
    }
}
