// ----------------------------------------------------------------------------
// array.rs         matched MOS array tiles on thick oxide
// ----------------------------------------------------------------------------

use std::collections::BTreeSet;

use crate::kit::Polarity;
use crate::kit::recipe::*;
use crate::kit::{rule, Layer};
use crate::layout::geometry::{Cell, Rect};
use crate::layout::placement::{self, Placement, Row, Slot};
use crate::sizing::design::ArrayTile;

// ----------------------------------------------------------------------------
// Device list
// ----------------------------------------------------------------------------

// Ports are the nets the devices use, signals in order of first use and the
// rail last.
#[derive(Clone, Debug)]
pub struct Nets {
    pub rail: String,
    pub ports: Vec<String>,
}

#[derive(Clone, Debug)]
pub struct Device {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub model: &'static str,
    pub finger_width_nm: i64,
    pub length_nm: i64,
    pub fingers: u32,
}

pub fn nets(tile: &ArrayTile) -> Nets {
    let rail = tile.polarity.rail().to_string();
    let mut ports: Vec<String> = Vec::new();
    for device in &tile.devices {
        for net in &device.nets {
            if *net != rail && !ports.contains(net) {
                ports.push(net.clone());
            }
        }
    }
    ports.push(rail.clone());
    Nets { rail, ports }
}

pub fn devices(tile: &ArrayTile) -> Vec<Device> {
    tile.devices
        .iter()
        .map(|d| Device {
            name: d.name.clone(),
            drain: d.nets[0].clone(),
            gate: d.nets[1].clone(),
            source: d.nets[2].clone(),
            bulk: d.nets[3].clone(),
            model: tile.polarity.model(),
            finger_width_nm: tile.finger_width_nm,
            length_nm: tile.length_nm,
            fingers: d.fingers,
        })
        .collect()
}

// ----------------------------------------------------------------------------
// Row frames
// ----------------------------------------------------------------------------

// A row is drawn with its gate heads up and its diffusion from y = 0 to W;
// a flipped frame mirrors it so the heads face down.
#[derive(Clone, Copy)]
struct Frame {
    base: i64,
    flip: bool,
}

impl Frame {
    fn y(&self, y: i64) -> i64 {
        if self.flip { self.base - y } else { self.base + y }
    }

    fn rect(&self, r: Rect) -> Rect {
        Rect::new(r.x0, self.y(r.y0), r.x1, self.y(r.y1))
    }
}

// A met2 track runs from the left edge to its last via.
struct Track {
    net: String,
    y: i64,
    end: i64,
}

struct Drawer {
    cell: Cell,
    polarity: Polarity,
    length: i64,
    width: i64,
    slots: usize,
    x_row: i64,
    tracks: Vec<Track>,
}

#[derive(Clone, Debug)]
pub struct Array {
    pub cell: Cell,
    pub placement: Placement,
    pub nets: Nets,
    // each device's drawn centroid less the array centre, nm
    pub offsets: Vec<(f64, f64)>,
}

impl Drawer {
    fn pitch(&self) -> i64 {
        self.length + CONTACT_GAP
    }

    fn row_length(&self) -> i64 {
        self.slots as i64 * self.pitch() + CONTACT_GAP
    }

    fn gate_x(&self, k: usize) -> i64 {
        self.x_row + CONTACT_GAP + k as i64 * self.pitch()
    }

    fn column_x(&self, j: usize) -> i64 {
        self.x_row + j as i64 * self.pitch() + CONTACT_GAP / 2
    }

    fn add(&mut self, frame: &Frame, layer: Layer, r: Rect) {
        self.cell.add(layer, frame.rect(r));
    }

    fn diff_implant(&self) -> Layer {
        match self.polarity {
            Polarity::N => Layer::Nsdm,
            Polarity::P => Layer::Psdm,
        }
    }

    fn tap_implant(&self) -> Layer {
        match self.polarity {
            Polarity::N => Layer::Psdm,
            Polarity::P => Layer::Nsdm,
        }
    }

    // licon rows of one diffusion column: first y and count
    fn licon_span(&self) -> (i64, usize) {
        let room = self.width - 2 * LICON_FROM_DIFF_EDGE - rule::CONTACT;
        let count = (room / LICON_PITCH) as usize + 1;
        let span = (count as i64 - 1) * LICON_PITCH + rule::CONTACT;
        let start = snap((self.width - span) / 2);
        (start, count)
    }

    // ------------------------------------------------------------------------
    // Parts common to every row
    // ------------------------------------------------------------------------

    // Diffusion runs from column to column and stops short of a break slot,
    // which holds no gate, so the gap across a break is one gate length.
    fn draw_devices(&mut self, frame: &Frame, slots: &[Slot]) -> (i64, i64) {
        let w = self.width;
        let x0 = self.x_row;
        let x1 = self.x_row + self.row_length();
        let mut start = 0;
        for (k, slot) in slots.iter().enumerate() {
            if *slot == Slot::Break {
                self.add(frame, Layer::Diff, Rect::new(self.column_x(start) - CONTACT_GAP / 2, 0, self.column_x(k) + CONTACT_GAP / 2, w));
                start = k + 1;
            }
        }
        self.add(frame, Layer::Diff, Rect::new(self.column_x(start) - CONTACT_GAP / 2, 0, x1, w));
        let row = Rect::new(x0, 0, x1, w);
        self.add(frame, self.diff_implant(), row.grow(rule::IMPLANT_AROUND_DIFF));
        if self.polarity == Polarity::N {
            self.add(frame, Layer::Hvntm, row.grow(rule::HVNTM_AROUND_NDIFF));
        }

        // gates and their contact heads
        let head = w + HEAD_GAP;
        for (k, slot) in slots.iter().enumerate() {
            if *slot == Slot::Break {
                continue;
            }
            let gx = self.gate_x(k);
            let gc = gx + self.length / 2;
            self.add(frame, Layer::Poly, Rect::new(gx, -POLY_END, gx + self.length, w + HEAD_TOP));
            self.add(frame, Layer::Licon, Rect::new(gc - 85, head, gc + 85, head + rule::CONTACT));
            self.add(frame, Layer::Li1, Rect::centred(gc, head + 85, GATE_PAD, GATE_PAD_HEIGHT));
        }
        let npc = Rect::new(self.gate_x(0), head - rule::NPC_AROUND_LICON, self.gate_x(self.slots - 1) + self.length, head + rule::CONTACT + rule::NPC_AROUND_LICON);
        self.add(frame, Layer::Npc, npc);

        // licon columns on the diffusion
        let (start, count) = self.licon_span();
        for j in 0..=self.slots {
            let cx = self.column_x(j);
            for i in 0..count {
                let y = start + i as i64 * LICON_PITCH;
                self.add(frame, Layer::Licon, Rect::new(cx - 85, y, cx + 85, y + rule::CONTACT));
            }
        }
        let li_bottom = start - rule::LI_AROUND_LICON;
        let li_top = start + (count as i64 - 1) * LICON_PITCH + rule::CONTACT + rule::LI_AROUND_LICON;
        (li_bottom, li_top)
    }

    // ------------------------------------------------------------------------
    // Active row
    // ------------------------------------------------------------------------

    fn draw_active(&mut self, frame: &Frame, row: &Row, devices: &[Device], nets: &Nets) -> Result<(), String> {
        let w = self.width;
        let (li_bottom, li_top) = self.draw_devices(frame, &row.slots);

        let gate_nets = gate_nets(row, devices)?;
        let diff_nets = &row.diffusions;
        let used_gates: Vec<String> = gate_nets.iter().flatten().cloned().collect();
        let gate_tracks = in_port_order(&used_gates, &nets.ports);
        let diff_tracks = in_port_order(diff_nets, &nets.ports);

        let gate_track_y = |t: usize| w + HEAD_TOP + TRACK_GAP + TRACK / 2 + t as i64 * TRACK_PITCH;
        let diff_track_y = |t: usize| -(POLY_END + TRACK_GAP + TRACK / 2 + t as i64 * TRACK_PITCH);

        // diffusion columns down to their tracks
        let mcon_count = ((li_top - li_bottom - rule::CONTACT) / MCON_PITCH) as usize + 1;
        let mcon_span = (mcon_count as i64 - 1) * MCON_PITCH + rule::CONTACT;
        let mcon_start = li_bottom + snap((li_top - li_bottom - mcon_span) / 2);
        for (j, net) in diff_nets.iter().enumerate() {
            let cx = self.column_x(j);
            self.add(frame, Layer::Li1, Rect::new(cx - 85, li_bottom, cx + 85, li_top));
            for i in 0..mcon_count {
                let y = mcon_start + i as i64 * MCON_PITCH;
                self.add(frame, Layer::Mcon, Rect::new(cx - 85, y, cx + 85, y + rule::CONTACT));
            }
            let t = diff_tracks.iter().position(|n| n == net).ok_or_else(|| format!("net {net} is not a port"))?;
            let ty = diff_track_y(t);
            let top = mcon_start + mcon_span + rule::MET1_AROUND_MCON;
            self.add(frame, Layer::Met1, Rect::new(cx - STRIP / 2, ty - TRACK / 2, cx + STRIP / 2, top));
            self.add(frame, Layer::Via, Rect::centred(cx, ty, rule::VIA, rule::VIA));
        }

        // gate heads up to their tracks
        let head = w + HEAD_GAP;
        for (k, net) in gate_nets.iter().enumerate() {
            let Some(net) = net else { continue };
            let gc = self.gate_x(k) + self.length / 2;
            self.add(frame, Layer::Mcon, Rect::new(gc - 85, head, gc + 85, head + rule::CONTACT));
            let t = gate_tracks.iter().position(|n| n == net).ok_or_else(|| format!("net {net} is not a port"))?;
            let ty = gate_track_y(t);
            let bottom = head - rule::MET1_AROUND_MCON;
            self.add(frame, Layer::Met1, Rect::new(gc - STRIP / 2, bottom, gc + STRIP / 2, ty + TRACK / 2));
            self.add(frame, Layer::Via, Rect::centred(gc, ty, rule::VIA, rule::VIA));
        }

        for (t, net) in diff_tracks.iter().enumerate() {
            let last = diff_nets.iter().rposition(|n| n == net).unwrap();
            let end = self.column_x(last) + TRACK / 2;
            self.tracks.push(Track { net: net.clone(), y: frame.y(diff_track_y(t)), end });
        }
        for (t, net) in gate_tracks.iter().enumerate() {
            let last = gate_nets.iter().rposition(|n| n.as_ref() == Some(net)).unwrap();
            let end = self.gate_x(last) + self.length / 2 + TRACK / 2;
            self.tracks.push(Track { net: net.clone(), y: frame.y(gate_track_y(t)), end });
        }
        Ok(())
    }

    fn active_extent(&self, gate_tracks: usize, diff_tracks: usize) -> (i64, i64) {
        let bottom = -(POLY_END + TRACK_GAP + TRACK + (diff_tracks as i64 - 1) * TRACK_PITCH);
        let top = self.width + HEAD_TOP + TRACK_GAP + TRACK + (gate_tracks as i64 - 1) * TRACK_PITCH;
        (bottom, top)
    }

    // ------------------------------------------------------------------------
    // Dummy row, every terminal on the rail through li1 to the ring
    // ------------------------------------------------------------------------

    fn draw_dummy(&mut self, frame: &Frame) {
        let w = self.width;
        let slots = vec![Slot::Dummy; self.slots];
        let (li_bottom, _) = self.draw_devices(frame, &slots);
        let bar_bottom = w + HEAD_GAP - rule::LI_AROUND_LICON - 20;
        let bar_top = w + HEAD_TOP + RING_GAP + RING / 2;
        for j in 0..=self.slots {
            let cx = self.column_x(j);
            self.add(frame, Layer::Li1, Rect::new(cx - 85, li_bottom, cx + 85, bar_bottom));
        }
        let x1 = self.x_row + self.row_length();
        self.add(frame, Layer::Li1, Rect::new(self.x_row, bar_bottom, x1, bar_top));
    }

    fn dummy_height(&self) -> i64 {
        POLY_END + self.width + HEAD_TOP
    }

    // ------------------------------------------------------------------------
    // Tap ring and strips
    // ------------------------------------------------------------------------

    fn draw_tap(&mut self, r: Rect, metal: bool) {
        self.cell.add(Layer::Tap, r);
        self.cell.add(Layer::Li1, r);
        self.cell.add(self.tap_implant(), r.grow(rule::IMPLANT_AROUND_DIFF));
        if metal {
            self.cell.add(Layer::Met1, r);
        }
    }

    fn contacts_along(&mut self, r: Rect, metal: bool, seen: &mut BTreeSet<(i64, i64)>) {
        for (x, y) in ring_contacts(&r) {
            if !seen.insert((x, y)) {
                continue;
            }
            let contact = Rect::centred(x, y, rule::CONTACT, rule::CONTACT);
            self.cell.add(Layer::Licon, contact);
            if metal {
                self.cell.add(Layer::Mcon, contact);
            }
        }
    }
}

// Contact centres along one bar of a tap ring, evenly from end to end
pub fn ring_contacts(r: &Rect) -> Vec<(i64, i64)> {
    let horizontal = r.width() >= r.height();
    let (length, start) = if horizontal { (r.width(), r.x0) } else { (r.height(), r.y0) };
    let span = length - RING;
    let count = span / RING_LICON_PITCH + 1;
    let (cx, cy) = r.centre();
    (0..count)
        .map(|i| {
            let step = if count > 1 { snap(i * span / (count - 1)) } else { 0 };
            let along = start + RING / 2 + step;
            if horizontal { (along, cy) } else { (cx, along) }
        })
        .collect()
}

// Gate net of every slot of an active row, none in a break. A row-end dummy
// has its gate on the diffusion net it shares, so gate, source and drain are
// one net: it stays off at VGS = 0 and LVS drops it as shorted.
fn gate_nets(row: &Row, devices: &[Device]) -> Result<Vec<Option<String>>, String> {
    row.slots
        .iter()
        .enumerate()
        .map(|(k, slot)| match slot {
            Slot::Device(d) => Ok(Some(devices[*d].gate.clone())),
            Slot::Dummy if row.diffusions[k] == row.diffusions[k + 1] => Ok(Some(row.diffusions[k].clone())),
            Slot::Dummy => Err(format!("dummy at slot {k} between {} and {}", row.diffusions[k], row.diffusions[k + 1])),
            Slot::Break => Ok(None),
        })
        .collect()
}

// Largest distance across the rows from a diffusion to its nearest tap. The
// taps run the full width of the tile, so the distance is taken in y alone.
pub fn farthest_from_tap(diffusions: &[(i64, i64)], taps: &[(i64, i64)]) -> Result<i64, String> {
    if diffusions.is_empty() || taps.is_empty() {
        return Err("no diffusion or no tap to measure the tap distance".into());
    }
    let mut worst = 0;
    for (low, high) in diffusions {
        if low > high {
            return Err(format!("diffusion row from {low} to {high} nm is upside down"));
        }
        for y in (*low..=*high).step_by(rule::GRID as usize).chain([*high]) {
            let nearest = taps.iter().map(|(t0, t1)| (y - t1).max(t0 - y).max(0)).min().unwrap();
            worst = worst.max(nearest);
        }
    }
    Ok(worst)
}

fn snap(value: i64) -> i64 {
    value.div_euclid(rule::GRID) * rule::GRID
}

fn in_port_order(used: &[String], ports: &[String]) -> Vec<String> {
    ports.iter().filter(|p| used.contains(p)).cloned().collect()
}

// ----------------------------------------------------------------------------
// Row stack
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Stacked {
    // active row and whether its gate heads face down
    Row(usize, bool),
    Middle(usize, bool),
    Strip,
}

// Rows go in twos, heads up then down about a strip. With an odd count the
// lower half goes the same way, a strip stands on each side of the middle row,
// and the upper half is the lower turned over.
pub fn stack_order(rows: usize) -> Vec<Stacked> {
    let mut stack = Vec::new();
    if rows % 2 == 0 {
        for r in 0..rows {
            stack.push(Stacked::Row(r, r % 2 == 1));
            if r % 2 == 0 {
                stack.push(Stacked::Strip);
            }
        }
        return stack;
    }
    let half = rows / 2;
    for r in 0..half {
        stack.push(Stacked::Row(r, r % 2 == 1));
        if r % 2 == 0 {
            stack.push(Stacked::Strip);
        }
    }
    if half % 2 == 0 {
        stack.push(Stacked::Strip);
    }
    let lower = stack.clone();
    stack.push(Stacked::Middle(half, false));
    for item in lower.iter().rev() {
        stack.push(match *item {
            Stacked::Row(r, flip) => Stacked::Row(rows - 1 - r, !flip),
            other => other,
        });
    }
    stack
}

// ----------------------------------------------------------------------------
// Tile
// ----------------------------------------------------------------------------

// Longer side over shorter side; a tile within this is taken as square enough
pub const SQUARE_ENOUGH: f64 = 2.0;

pub fn aspect(cell: &Cell) -> f64 {
    let (w, h) = (cell.boundary.width() as f64, cell.boundary.height() as f64);
    w.max(h) / w.min(h)
}

// Index of the shape to keep from (aspect, area) pairs: the least area among
// those within SQUARE_ENOUGH, else the squarest; the first on a tie
pub fn pick(shapes: &[(f64, f64)]) -> Option<usize> {
    let square: Vec<usize> = (0..shapes.len()).filter(|&i| shapes[i].0 <= SQUARE_ENOUGH).collect();
    let least = |list: Vec<usize>, key: &dyn Fn(usize) -> f64| list.into_iter().reduce(|a, b| if key(b) < key(a) { b } else { a });
    if square.is_empty() {
        least((0..shapes.len()).collect(), &|i| shapes[i].0)
    } else {
        least(square, &|i| shapes[i].1)
    }
}

// Every row count the group can take is drawn, and pick keeps one.
pub fn draw(tile: &ArrayTile) -> Result<Array, String> {
    let members = tile.members();
    let choices = placement::row_choices(tile.kind, &members);
    if choices.is_empty() {
        let reason = placement::place(tile.kind, &members, 2).err().unwrap_or_default();
        return Err(format!("{}: no placement: {reason}", tile.name));
    }
    // a row count whose drawing fails, as on tap reach, drops out
    let mut drawn = Vec::new();
    let mut first_error = None;
    for rows in choices {
        let result = placement::place(tile.kind, &members, rows).map_err(|e| format!("{}: {e}", tile.name)).and_then(|p| draw_placement(tile, p));
        match result {
            Ok(array) => drawn.push(array),
            Err(e) => {
                first_error.get_or_insert(e);
            }
        }
    }
    let shapes: Vec<(f64, f64)> = drawn.iter().map(|a| (aspect(&a.cell), a.cell.area_um2())).collect();
    match pick(&shapes) {
        Some(index) => Ok(drawn.swap_remove(index)),
        None => Err(first_error.unwrap_or_else(|| format!("{}: nothing drawn", tile.name))),
    }
}

pub fn draw_placement(tile: &ArrayTile, placement: Placement) -> Result<Array, String> {
    let nets = nets(tile);
    let devices = devices(tile);
    if tile.finger_width_nm < 420 || tile.length_nm < rule::MV_GATE_LENGTH {
        return Err(format!("{}: finger {} nm by {} nm is below the thick-oxide minimum", tile.name, tile.finger_width_nm, tile.length_nm));
    }

    let straps: Vec<String> = nets.ports.iter().filter(|p| **p != nets.rail).cloned().collect();
    let x_row = RING + RING_GAP + straps.len() as i64 * STRAP_PITCH + ROW_GAP;
    let mut d = Drawer {
        cell: Cell::new(&tile.name),
        polarity: tile.polarity,
        length: tile.length_nm,
        width: tile.finger_width_nm,
        slots: placement.width(),
        x_row,
        tracks: Vec::new(),
    };

    // track counts of each active row
    let mut counts = Vec::new();
    for row in placement.active_rows() {
        let gates: Vec<String> = gate_nets(row, &devices).map_err(|e| format!("{}: {e}", tile.name))?.into_iter().flatten().collect();
        counts.push((in_port_order(&gates, &nets.ports).len(), in_port_order(&row.diffusions, &nets.ports).len()));
    }

    // Bottom ring and dummy row, the active rows with their gate heads facing
    // a tap strip, then the top dummy row and ring. An odd middle row sits
    // alone between two strips with its diffusion on the array's centre, and
    // the rows above it mirror those below, so the drawn centroids match the
    // placement's.
    let active: Vec<&Row> = placement.active_rows().collect();
    let stack = stack_order(active.len());
    let mut y = RING + RING_GAP;
    let mut tap_rows = vec![(0, RING)];

    let bottom_dummy = Frame { base: y + d.width + HEAD_TOP, flip: true };
    d.draw_dummy(&bottom_dummy);
    let mut diffusion_rows = vec![(bottom_dummy.y(d.width), bottom_dummy.y(0))];
    let gap_before = |item: Option<&Stacked>| if matches!(item, Some(Stacked::Strip)) { STRIP_GAP } else { ROW_GAP };
    y += d.dummy_height() + gap_before(stack.first());

    let mut centres = vec![0i64; active.len()];
    for (index, item) in stack.iter().enumerate() {
        let gap = gap_before(stack.get(index + 1));
        match *item {
            Stacked::Strip => {
                tap_rows.push((y, y + RING));
                y += RING + STRIP_GAP;
            }
            Stacked::Row(r, flip) | Stacked::Middle(r, flip) => {
                let (bottom, top) = d.active_extent(counts[r].0, counts[r].1);
                let frame = if matches!(item, Stacked::Middle(..)) {
                    let half = (d.width / 2 - bottom).max(top - d.width / 2);
                    let frame = Frame { base: y + half - d.width / 2, flip };
                    y += 2 * half + gap;
                    frame
                } else if flip {
                    let frame = Frame { base: y + top, flip };
                    y = frame.y(bottom) + gap;
                    frame
                } else {
                    let frame = Frame { base: y - bottom, flip };
                    y = frame.y(top) + gap;
                    frame
                };
                d.draw_active(&frame, active[r], &devices, &nets).map_err(|e| format!("{}: {e}", tile.name))?;
                let (low, high) = (frame.y(0).min(frame.y(d.width)), frame.y(0).max(frame.y(d.width)));
                diffusion_rows.push((low, high));
                centres[r] = low + high;
            }
        }
    }

    let top_dummy = Frame { base: y + POLY_END, flip: false };
    d.draw_dummy(&top_dummy);
    diffusion_rows.push((top_dummy.y(0), top_dummy.y(d.width)));
    y = top_dummy.y(d.width + HEAD_TOP) + RING_GAP;
    tap_rows.push((y, y + RING));
    let height = y + RING;

    // Drawn centroids: gate centres across, diffusion centres up. Positions
    // are kept doubled so the sums stay whole.
    let mut offsets = Vec::new();
    let last = placement.width() - 1;
    let centre_x = d.gate_x(0) + d.gate_x(last) + d.length;
    let centre_y = (centres[0] + centres[active.len() - 1]) as f64 / 2.0;
    for device in 0..devices.len() {
        let (mut count, mut sx, mut sy) = (0i64, 0i64, 0i64);
        for (r, row) in active.iter().enumerate() {
            for (k, slot) in row.slots.iter().enumerate() {
                if *slot == Slot::Device(device) {
                    count += 1;
                    sx += 2 * d.gate_x(k) + d.length;
                    sy += centres[r];
                }
            }
        }
        let n = count.max(1) as f64;
        offsets.push(((sx as f64 / n - centre_x as f64) / 2.0, (sy as f64 / n - centre_y) / 2.0));
    }

    // every diffusion within reach of a tap, for latch-up
    let worst = farthest_from_tap(&diffusion_rows, &tap_rows)?;
    if worst > rule::TAP_REACH {
        return Err(format!("{}: diffusion lies {worst} nm from the nearest tap", tile.name));
    }

    // ring and strips
    let width = d.x_row + d.row_length() + SIDE_GAP + RING;
    let ring = [
        Rect::new(0, 0, width, RING),
        Rect::new(0, height - RING, width, height),
        Rect::new(0, 0, RING, height),
        Rect::new(width - RING, 0, width, height),
    ];
    let mut seen = BTreeSet::new();
    for r in ring {
        d.draw_tap(r, true);
        d.contacts_along(r, true, &mut seen);
    }
    let strips: Vec<Rect> = tap_rows[1..tap_rows.len() - 1].iter().map(|(y0, y1)| Rect::new(0, *y0, width, *y1)).collect();
    for strip in &strips {
        d.draw_tap(*strip, false);
        d.contacts_along(Rect::new(RING, strip.y0, width - RING, strip.y1), false, &mut seen);
    }

    // tracks, straps and ports
    let strap_x = |net: &str| RING + RING_GAP + straps.iter().position(|s| s == net).unwrap() as i64 * STRAP_PITCH + STRAP / 2;
    for net in &straps {
        let ys: Vec<i64> = d.tracks.iter().filter(|t| &t.net == net).map(|t| t.y).collect();
        if ys.is_empty() {
            return Err(format!("{}: port {net} reaches no track", tile.name));
        }
        let (low, high) = (*ys.iter().min().unwrap(), *ys.iter().max().unwrap());
        let x = strap_x(net);
        d.cell.add(Layer::Met1, Rect::new(x - STRAP / 2, low - TRACK / 2, x + STRAP / 2, high + TRACK / 2));
    }
    // rail port on the ring beside the first strip, clear of every track
    let mut ported = BTreeSet::from([nets.rail.clone()]);
    let rail_y = (strips[0].y0 + strips[0].y1) / 2;
    d.cell.add(Layer::Met2, Rect::new(-EDGE, rail_y - TRACK / 2, RING, rail_y + TRACK / 2));
    d.cell.add(Layer::Via, Rect::centred(RING / 2, rail_y, rule::VIA, rule::VIA));
    d.cell.pin(&nets.rail, Layer::Met2, Rect::new(-EDGE, rail_y - TRACK / 2, RING, rail_y + TRACK / 2));

    let tracks = std::mem::take(&mut d.tracks);
    for track in &tracks {
        let via_x = if track.net == nets.rail { RING / 2 } else { strap_x(&track.net) };
        let start = if ported.insert(track.net.clone()) { -EDGE } else { via_x - STRAP / 2 };
        d.cell.add(Layer::Met2, Rect::new(start, track.y - TRACK / 2, track.end, track.y + TRACK / 2));
        d.cell.add(Layer::Via, Rect::centred(via_x, track.y, rule::VIA, rule::VIA));
        if start == -EDGE {
            d.cell.pin(&track.net, Layer::Met2, Rect::new(-EDGE, track.y - TRACK / 2, RING, track.y + TRACK / 2));
        }
    }
    for port in &nets.ports {
        if !ported.contains(port) {
            return Err(format!("{}: port {port} has no pin", tile.name));
        }
    }

    // wells and thick-oxide marker
    let outline = Rect::new(0, 0, width, height).grow(EDGE);
    if tile.polarity == Polarity::P {
        d.cell.add(Layer::Nwell, outline);
    }
    d.cell.add(Layer::Hvi, outline);
    d.cell.add(Layer::Boundary, outline);
    d.cell.boundary = outline;

    let mut cell = d.cell;
    shift(&mut cell, EDGE, EDGE);
    Ok(Array { cell, placement, nets, offsets })
}

// moves the cell so its boundary starts at the origin
fn shift(cell: &mut Cell, dx: i64, dy: i64) {
    let move_rect = |r: &mut Rect| {
        *r = Rect::new(r.x0 + dx, r.y0 + dy, r.x1 + dx, r.y1 + dy);
    };
    cell.shapes.iter_mut().for_each(|s| move_rect(&mut s.rect));
    cell.pins.iter_mut().for_each(|p| move_rect(&mut p.rect));
    move_rect(&mut cell.boundary);
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn tap_distance_at_and_past_the_reach() {
        let taps = [(0, 600), (30_600, 31_200)];
        assert_eq!(farthest_from_tap(&[(600, 15_600)], &taps), Ok(15_000));
        assert_eq!(farthest_from_tap(&[(600, 15_600)], &taps[..1]), Ok(15_000));
        assert_eq!(farthest_from_tap(&[(600, 15_605)], &taps[..1]), Ok(15_005));
        assert!(farthest_from_tap(&[(600, 15_605)], &taps[..1]).unwrap() > rule::TAP_REACH);
    }

    #[test]
    fn tap_distance_takes_the_worst_row_in_either_order() {
        let near = (700, 2_000);
        let far = (10_000, 15_000);
        let taps = [(0, 600), (40_000, 40_600)];
        let forward = farthest_from_tap(&[near, far], &taps).unwrap();
        let backward = farthest_from_tap(&[far, near], &taps).unwrap();
        assert_eq!(forward, 14_400);
        assert_eq!(forward, backward);
        let turned = [(40_000, 40_600), (0, 600)];
        assert_eq!(farthest_from_tap(&[near, far], &turned).unwrap(), 14_400);
    }

    #[test]
    fn pick_takes_the_least_square_enough_area_in_either_order() {
        assert_eq!(pick(&[(1.5, 100.0), (1.2, 90.0)]), Some(1));
        assert_eq!(pick(&[(1.2, 90.0), (1.5, 100.0)]), Some(0));
        assert_eq!(pick(&[(2.5, 50.0), (1.5, 100.0)]), Some(1));
        assert_eq!(pick(&[(1.5, 100.0), (2.5, 50.0)]), Some(0));
        assert_eq!(pick(&[(SQUARE_ENOUGH, 100.0), (SQUARE_ENOUGH + 0.01, 50.0)]), Some(0));
    }

    #[test]
    fn pick_takes_the_squarest_when_none_is_square_enough() {
        assert_eq!(pick(&[(4.0, 50.0), (3.0, 100.0)]), Some(1));
        assert_eq!(pick(&[(3.0, 100.0), (4.0, 50.0)]), Some(0));
        assert_eq!(pick(&[(3.0, 100.0), (3.0, 50.0)]), Some(0));
        assert_eq!(pick(&[]), None);
    }

    #[test]
    fn odd_stacks_turn_about_the_middle_row() {
        use Stacked::*;
        assert_eq!(stack_order(1), vec![Strip, Middle(0, false), Strip]);
        assert_eq!(stack_order(2), vec![Row(0, false), Strip, Row(1, true)]);
        assert_eq!(stack_order(3), vec![Row(0, false), Strip, Middle(1, false), Strip, Row(2, true)]);
        assert_eq!(
            stack_order(5),
            vec![Row(0, false), Strip, Row(1, true), Strip, Middle(2, false), Strip, Row(3, false), Strip, Row(4, true)]
        );
        for rows in 1..=12 {
            let stack = stack_order(rows);
            let placed: Vec<usize> = stack.iter().filter_map(|s| match s { Row(r, _) | Middle(r, _) => Some(*r), Strip => None }).collect();
            assert_eq!(placed, (0..rows).collect::<Vec<_>>(), "{rows}");
            let turned: Vec<Stacked> = stack.iter().rev().map(|s| match *s { Row(r, f) => Row(rows - 1 - r, !f), other => other }).collect();
            assert_eq!(turned, stack, "{rows}");
        }
    }

    #[test]
    fn tap_distance_refuses_missing_or_bad_rows() {
        assert!(farthest_from_tap(&[], &[(0, 600)]).is_err());
        assert!(farthest_from_tap(&[(700, 900)], &[]).is_err());
        assert!(farthest_from_tap(&[(900, 700)], &[(0, 600)]).is_err());
    }
}
