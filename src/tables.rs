// ----------------------------------------------------------------------------
// tables.rs        gm/ID tables: format, lookup and gm/ID queries
// ----------------------------------------------------------------------------

use std::fmt;
use std::fs::File;
use std::io::{BufRead, BufReader, Read};
use std::path::{Path, PathBuf};

// ----------------------------------------------------------------------------
// Devices, corners and quantities
// ----------------------------------------------------------------------------

pub const DEVICES: [&str; 2] = ["nfet_g5v0d10v5", "pfet_g5v0d10v5"];
pub const PROCESSES: [&str; 3] = ["tt", "ss", "ff"];
pub const TEMPERATURES: [i32; 3] = [-40, 27, 125];

// A table is swept at one finger width and stored per um of it.
pub const WIDTH_UM: f64 = 6.0;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Quantity {
    Id,
    Gm,
    Gds,
    Gmb,
    Cgg,
    Cgd,
    Vth,
    Vdsat,
}

pub const QUANTITIES: [Quantity; 8] = [
    Quantity::Id,
    Quantity::Gm,
    Quantity::Gds,
    Quantity::Gmb,
    Quantity::Cgg,
    Quantity::Cgd,
    Quantity::Vth,
    Quantity::Vdsat,
];

impl Quantity {
    pub fn name(self) -> &'static str {
        match self {
            Quantity::Id => "id",
            Quantity::Gm => "gm",
            Quantity::Gds => "gds",
            Quantity::Gmb => "gmb",
            Quantity::Cgg => "cgg",
            Quantity::Cgd => "cgd",
            Quantity::Vth => "vth",
            Quantity::Vdsat => "vdsat",
        }
    }

    // ngspice's name of the operating-point value
    pub fn spice_name(self) -> &'static str {
        match self {
            Quantity::Gmb => "gmbs",
            other => other.name(),
        }
    }

    // stored per um of width, or as it is
    pub fn per_width(self) -> bool {
        !matches!(self, Quantity::Vth | Quantity::Vdsat)
    }

    // the variants are declared in QUANTITIES order
    pub fn index(self) -> usize {
        self as usize
    }
}

pub fn table_name(device: &str, process: &str, temp: i32) -> String {
    let temp = if temp < 0 { format!("m{}", -temp) } else { temp.to_string() };
    format!("{device}_{process}_{temp}")
}

// ----------------------------------------------------------------------------
// Grid
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Grid {
    pub lengths: Vec<f64>,
    pub vsb: Vec<f64>,
    // a few low points swept one by one, then an even range
    pub vds_low: Vec<f64>,
    pub vds_range: (f64, f64, f64),
    pub vgs_range: (f64, f64, f64),
}

fn range(start: f64, stop: f64, step: f64) -> Vec<f64> {
    let count = ((stop - start) / step).round() as usize + 1;
    (0..count).map(|i| round6(start + i as f64 * step)).collect()
}

fn round6(x: f64) -> f64 {
    (x * 1e6).round() / 1e6
}

impl Grid {
    pub fn full() -> Grid {
        Grid {
            lengths: vec![0.5, 0.6, 0.65, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0],
            vsb: range(0.0, 3.6, 0.4),
            vds_low: vec![0.025, 0.05],
            vds_range: (0.1, 3.6, 0.1),
            vgs_range: (0.0, 3.6, 0.025),
        }
    }

    // the committed table of the unit tests
    pub fn small() -> Grid {
        Grid {
            lengths: vec![0.5, 0.65, 2.0],
            vsb: vec![0.0, 2.0, 2.4, 3.6],
            vds_low: vec![0.025, 0.05],
            vds_range: (1.6, 1.7, 0.1),
            vgs_range: (0.0, 3.6, 0.025),
        }
    }

    pub fn vds(&self) -> Vec<f64> {
        let (start, stop, step) = self.vds_range;
        let mut all = self.vds_low.clone();
        all.extend(range(start, stop, step));
        all
    }

    pub fn vgs(&self) -> Vec<f64> {
        let (start, stop, step) = self.vgs_range;
        range(start, stop, step)
    }

    pub fn axes(&self) -> [Vec<f64>; 4] {
        [self.lengths.clone(), self.vsb.clone(), self.vds(), self.vgs()]
    }

    pub fn sweeps(&self) -> usize {
        self.lengths.len() * self.vsb.len()
    }
}

pub const AXIS_NAMES: [&str; 4] = ["L", "VSB", "VDS", "VGS"];
const AXIS_UNITS: [&str; 4] = ["um", "V", "V", "V"];

// ----------------------------------------------------------------------------
// Errors
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub enum TableError {
    File { file: PathBuf, message: String },
    Outside { axis: &'static str, value: f64, low: f64, high: f64, unit: &'static str },
    Query(String),
}

impl fmt::Display for TableError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            TableError::File { file, message } => write!(f, "{}: {message}", file.display()),
            TableError::Outside { axis, value, low, high, unit } => {
                write!(f, "{axis} = {value} {unit} is outside the table's {low} to {high} {unit}")
            }
            TableError::Query(message) => write!(f, "{message}"),
        }
    }
}

impl std::error::Error for TableError {}

// ----------------------------------------------------------------------------
// Table
// ----------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct Table {
    pub device: String,
    pub process: String,
    pub temp: i32,
    pub width_um: f64,
    pub axes: [Vec<f64>; 4],
    // L, VSB, VDS and VGS outermost to innermost, the quantities innermost of all
    pub data: Vec<f32>,
}

const MAGIC: &str = "kudzu-table 1";

impl Table {
    pub fn points(&self) -> usize {
        self.axes.iter().map(Vec::len).product()
    }

    fn offset(&self, index: [usize; 4]) -> usize {
        let mut flat = 0;
        for (axis, i) in self.axes.iter().zip(index) {
            flat = flat * axis.len() + i;
        }
        flat * QUANTITIES.len()
    }

    pub fn at_index(&self, quantity: Quantity, index: [usize; 4]) -> f64 {
        self.data[self.offset(index) + quantity.index()] as f64
    }

    pub fn name(&self) -> String {
        table_name(&self.device, &self.process, self.temp)
    }

    // ------------------------------------------------------------------------
    // File format: text header, then little-endian f32
    // ------------------------------------------------------------------------

    pub fn to_bytes(&self, generator: &str) -> Vec<u8> {
        let numbers = |v: &[f64]| v.iter().map(|x| format!("{x}")).collect::<Vec<_>>().join(" ");
        let mut text = String::new();
        text.push_str(MAGIC);
        text.push('\n');
        text.push_str(&format!("generated {generator}\n"));
        text.push_str(&format!("device {}\n", self.device));
        text.push_str(&format!("process {}\n", self.process));
        text.push_str(&format!("temp {}\n", self.temp));
        text.push_str(&format!("width_um {}\n", self.width_um));
        for (name, axis) in AXIS_NAMES.iter().zip(&self.axes) {
            text.push_str(&format!("axis {} {}\n", name, numbers(axis)));
        }
        let names: Vec<&str> = QUANTITIES.iter().map(|q| q.name()).collect();
        text.push_str(&format!("quantities {}\n", names.join(" ")));
        text.push_str("data f32le\n");
        let mut bytes = text.into_bytes();
        for value in &self.data {
            bytes.extend_from_slice(&value.to_le_bytes());
        }
        bytes
    }

    pub fn load(path: &Path) -> Result<Table, TableError> {
        let fail = |message: String| TableError::File { file: path.to_path_buf(), message };
        let cannot_read = |e: std::io::Error| fail(format!("cannot read: {e}"));
        let file = File::open(path).map_err(cannot_read)?;
        let size = file.metadata().map_err(cannot_read)?.len();
        let mut reader = BufReader::new(file);

        let mut position = 0;
        let mut next_line = |what: &str| -> Result<String, TableError> {
            let mut line = Vec::new();
            reader.read_until(b'\n', &mut line).map_err(cannot_read)?;
            if line.pop() != Some(b'\n') {
                return Err(fail(format!("header ends before its {what} line")));
            }
            position += line.len() as u64 + 1;
            String::from_utf8(line).map_err(|_| fail(format!("{what} line is not text")))
        };
        let mut field = |key: &str| -> Result<String, TableError> {
            let line = next_line(key)?;
            match line.split_once(' ') {
                Some((k, rest)) if k == key => Ok(rest.to_string()),
                _ => Err(fail(format!("expected a '{key}' line, found '{line}'"))),
            }
        };

        let magic = field("kudzu-table")?;
        if format!("kudzu-table {magic}") != MAGIC {
            return Err(fail(format!("not a table of format 1 ('kudzu-table {magic}')")));
        }
        field("generated")?;
        let device = field("device")?;
        let process = field("process")?;
        let temp = field("temp")?.parse::<i32>().map_err(|_| fail("temp is not a whole number".into()))?;
        let width_um = field("width_um")?.parse::<f64>().map_err(|_| fail("width_um is not a number".into()))?;
        let mut axes: [Vec<f64>; 4] = Default::default();
        for (slot, name) in axes.iter_mut().zip(AXIS_NAMES) {
            let line = field("axis")?;
            let mut words = line.split_whitespace();
            if words.next() != Some(name) {
                return Err(fail(format!("expected axis {name}, found '{line}'")));
            }
            *slot = words
                .map(|w| w.parse::<f64>().map_err(|_| fail(format!("axis {name}: '{w}' is not a number"))))
                .collect::<Result<_, _>>()?;
            if slot.len() < 2 || slot.windows(2).any(|p| !(p[1] > p[0])) {
                return Err(fail(format!("axis {name} is not rising with two points or more")));
            }
        }
        let names: Vec<&str> = QUANTITIES.iter().map(|q| q.name()).collect();
        if field("quantities")? != names.join(" ") {
            return Err(fail("quantities are not the eight this reader knows".into()));
        }
        if field("data")? != "f32le" {
            return Err(fail("data is not f32le".into()));
        }
        drop(field);

        // The body is read through a small buffer rather than whole, because a
        // second full-size copy costs more in page faults than the reading.
        let count: usize = axes.iter().map(Vec::len).product::<usize>() * QUANTITIES.len();
        let body = size.saturating_sub(position);
        if body != count as u64 * 4 {
            return Err(fail(format!("holds {body} bytes of data, the grid needs {} (truncated or padded)", count * 4)));
        }
        let mut data: Vec<f32> = Vec::with_capacity(count);
        let mut chunk = vec![0; 1 << 16];
        while data.len() < count {
            let take = ((count - data.len()) * 4).min(chunk.len());
            reader.read_exact(&mut chunk[..take]).map_err(cannot_read)?;
            data.extend(chunk[..take].chunks_exact(4).map(|c| f32::from_le_bytes([c[0], c[1], c[2], c[3]])));
        }
        if let Some(bad) = data.iter().position(|v| !v.is_finite()) {
            return Err(fail(format!("value {bad} is not finite")));
        }
        Ok(Table { device, process, temp, width_um, axes, data })
    }

    // ------------------------------------------------------------------------
    // Interpolation
    // ------------------------------------------------------------------------

    fn bracket(&self, axis: usize, value: f64) -> Result<(usize, f64), TableError> {
        let points = &self.axes[axis];
        let (low, high) = (points[0], points[points.len() - 1]);
        if !(value >= low && value <= high) {
            let tolerance = 1e-9 * (high - low).abs().max(1.0);
            if !value.is_finite() || value < low - tolerance || value > high + tolerance {
                return Err(TableError::Outside { axis: AXIS_NAMES[axis], value, low, high, unit: AXIS_UNITS[axis] });
            }
        }
        let value = value.clamp(low, high);
        let i = interval(points, (points.len() - 1) as f64 / (high - low), value);
        let fraction = (value - points[i]) / (points[i + 1] - points[i]);
        Ok((i, fraction))
    }

    // linear in every axis
    pub fn value(&self, quantity: Quantity, length: f64, vsb: f64, vds: f64, vgs: f64) -> Result<f64, TableError> {
        Ok(self.values([quantity], length, vsb, vds, vgs)?[0])
    }

    // Several quantities at one point share the brackets and weights. Each
    // sum runs over the corners in the order value uses, so a quantity
    // comes out to the same bits either way.
    pub fn values<const N: usize>(&self, quantities: [Quantity; N], length: f64, vsb: f64, vds: f64, vgs: f64) -> Result<[f64; N], TableError> {
        let cell = self.cell([length, vsb, vds, vgs])?;
        let mut totals = [0.0; N];
        for corner in 0..16 {
            let (weight, offset) = cell.corner(corner);
            if weight != 0.0 {
                for (total, quantity) in totals.iter_mut().zip(quantities) {
                    *total += weight * self.data[offset + quantity.index()] as f64;
                }
            }
        }
        Ok(totals)
    }

    // the grid cell around a point on the first axes, bracketed in axis order
    fn cell<const AXES: usize>(&self, query: [f64; AXES]) -> Result<Cell<AXES>, TableError> {
        let mut cell = Cell { shares: [[0.0; 2]; AXES], strides: [0; AXES], base: 0 };
        for axis in 0..AXES {
            let (i, f) = self.bracket(axis, query[axis])?;
            let stride = QUANTITIES.len() * self.axes[axis + 1..].iter().map(Vec::len).product::<usize>();
            cell.shares[axis] = [1.0 - f, f];
            cell.strides[axis] = stride;
            cell.base += i * stride;
        }
        Ok(cell)
    }

    // One quantity along the VGS axis at a fixed length, VSB and VDS, which
    // are checked against the grid here with the error Table::value gives.
    pub fn slice(&self, quantity: Quantity, length: f64, vsb: f64, vds: f64) -> Result<Slice<'_>, TableError> {
        let cell = self.cell([length, vsb, vds])?;
        let mut weights = [0.0; 8];
        let mut offsets = [0; 8];
        for corner in 0..8 {
            let (weight, offset) = cell.corner(corner);
            weights[corner] = weight;
            offsets[corner] = offset + quantity.index();
        }
        let points = &self.axes[3];
        let per_step = (points.len() - 1) as f64 / (points[points.len() - 1] - points[0]);
        Ok(Slice { data: &self.data, points, weights, offsets, per_step, table: self })
    }

    // ------------------------------------------------------------------------
    // Query by gm/ID
    // ------------------------------------------------------------------------

    // The crossing is taken on the inversion branch, from the top of the VGS
    // axis down to the first peak of gm/ID. Below that peak the thick-oxide
    // NMOS shows a dip and a second, leakage-shaped rise of gm/ID.
    pub fn by_gm_id(&self, gm_id: f64, length: f64, vds: f64, vsb: f64) -> Result<Operating, TableError> {
        let vgs_axis = &self.axes[3];
        let ratio = |vgs: f64| -> Result<f64, TableError> {
            let id = self.value(Quantity::Id, length, vsb, vds, vgs)?;
            let gm = self.value(Quantity::Gm, length, vsb, vds, vgs)?;
            Ok(if id > 0.0 { gm / id } else { 0.0 })
        };
        let ratios: Vec<f64> = vgs_axis.iter().map(|v| ratio(*v)).collect::<Result<_, _>>()?;
        let top = ratios.len() - 1;
        let describe = || format!("gm/ID = {gm_id} at L = {length} um, VDS = {vds} V, VSB = {vsb} V ({} {} {} C)", self.device, self.process, self.temp);
        if !(gm_id > 0.0) {
            return Err(TableError::Query(format!("{} is not a positive gm/ID", describe())));
        }
        if ratios[top] >= gm_id {
            return Err(TableError::Query(format!("{} is at or below the table's least, {:.2} at VGS = {} V", describe(), ratios[top], vgs_axis[top])));
        }
        let peak = inversion_peak(&ratios);
        let k = (peak..top).rev().find(|&k| ratios[k] >= gm_id).ok_or_else(|| {
            TableError::Query(format!("{} is above the table's greatest, {:.2} at VGS = {} V", describe(), ratios[peak], vgs_axis[peak]))
        })?;
        let fraction = (ratios[k] - gm_id) / (ratios[k] - ratios[k + 1]);
        let vgs = vgs_axis[k] + fraction * (vgs_axis[k + 1] - vgs_axis[k]);

        let get = |q: Quantity| self.value(q, length, vsb, vds, vgs);
        let id_w = get(Quantity::Id)?;
        let gm_w = get(Quantity::Gm)?;
        let gds_w = get(Quantity::Gds)?;
        let cgg_w = get(Quantity::Cgg)?;
        Ok(Operating {
            gm_id: gm_w / id_w,
            id_w,
            gm_gds: gm_w / gds_w,
            vgs,
            vdsat: get(Quantity::Vdsat)?,
            vth: get(Quantity::Vth)?,
            cgg_w,
            ft_hz: gm_w / (2.0 * std::f64::consts::PI * cgg_w),
        })
    }
}

// Shares of the lower and upper point on each axis, and the data strides
struct Cell<const AXES: usize> {
    shares: [[f64; 2]; AXES],
    strides: [usize; AXES],
    base: usize,
}

impl<const AXES: usize> Cell<AXES> {
    // weight and data offset of one corner, a bit for each axis
    fn corner(&self, corner: usize) -> (f64, usize) {
        let mut weight = 1.0;
        let mut offset = self.base;
        for axis in 0..AXES {
            let upper = corner >> axis & 1;
            weight *= self.shares[axis][upper];
            offset += upper * self.strides[axis];
        }
        (weight, offset)
    }
}

// Grid interval of a value on a rising axis: the last point at or below it,
// short of the top point. The first guess comes from the mean step, and the
// walk from it makes the answer the same as a binary search.
#[inline]
fn interval(points: &[f64], per_step: f64, value: f64) -> usize {
    let last = points.len() - 1;
    let mut i = (((value - points[0]) * per_step) as usize).min(last - 1);
    while i + 1 < last && points[i + 1] <= value {
        i += 1;
    }
    while i > 0 && points[i] > value {
        i -= 1;
    }
    i
}

// ----------------------------------------------------------------------------
// Slice along VGS
// ----------------------------------------------------------------------------

// At a fixed length, VSB and VDS the interpolation is piecewise linear in
// VGS. A point sums the same sixteen terms as Table::value in the same order,
// lower VGS corners first, so the two agree to the last bit.
pub struct Slice<'a> {
    table: &'a Table,
    data: &'a [f32],
    points: &'a [f64],
    weights: [f64; 8],
    offsets: [usize; 8],
    per_step: f64,
}

// grid values at both ends of one VGS interval
#[derive(Clone, Copy)]
struct Segment {
    index: usize,
    low: f64,
    high: f64,
    slack: f64,
}

// Bound on the rounding of a point against the straight line between its grid
// values, relative to the summed magnitudes of the terms. The worst case is
// about 32 units in the last place (3.6e-15), and this is five times that.
const ROUNDING: f64 = 2e-14;

impl Slice<'_> {
    pub fn at(&self, vgs: f64) -> Result<f64, TableError> {
        let last = self.points.len() - 1;
        if !(vgs >= self.points[0] && vgs <= self.points[last]) {
            self.table.bracket(3, vgs)?;
        }
        let k = self.index(vgs);
        Ok(self.sum(k, self.fraction(k, vgs)))
    }

    // Bisection of at(vgs) * scale against the target over [low, high], which
    // must lie on the VGS axis, ending at the middle of the last interval.
    // Every step goes the way the full sum would send it, so the result is
    // that of a bisection on Table::value to the last bit. The sum itself is
    // only taken within the rounding bound of the crossing.
    pub fn bisect(&self, scale: f64, target: f64, mut low: f64, mut high: f64, halvings: usize) -> f64 {
        let mut segment = None;
        let mut step = 0;
        let mut window = None;

        // grid values around the middle, until one interval holds the crossing
        while step < halvings && window.is_none() {
            let middle = 0.5 * (low + high);
            let (k, below) = self.below(middle, scale, target, &mut segment);
            if below { low = middle } else { high = middle }
            step += 1;
            if scale > 0.0 && self.points[k] <= low && high <= self.points[k + 1] {
                window = Some(self.window(k, scale, target, &mut segment));
            }
        }

        // two bounds on VGS, and the full sum between them
        let (sure_below, sure_above) = window.unwrap_or((f64::NEG_INFINITY, f64::INFINITY));
        while step < halvings {
            let middle = 0.5 * (low + high);
            let mut below = middle <= sure_below;
            if !below && middle < sure_above {
                below = self.below(middle, scale, target, &mut segment).1;
            }
            low = if below { middle } else { low };
            high = if below { high } else { middle };
            step += 1;
        }
        0.5 * (low + high)
    }

    // whether at(vgs) * scale is below the target, with the grid interval
    fn below(&self, vgs: f64, scale: f64, target: f64, segment: &mut Option<Segment>) -> (usize, bool) {
        let k = self.index(vgs);

        // on a grid point the sum is short and exact
        if vgs == self.points[k] {
            return (k, self.sum(k, 0.0) * scale < target);
        }
        if scale > 0.0 {
            let ends = self.segment(k, segment);
            if (ends.low.max(ends.high) + ends.slack) * scale < target {
                return (k, true);
            }
            if (ends.low.min(ends.high) - ends.slack) * scale >= target {
                return (k, false);
            }
            if let Some(below) = ends.line_test(self.fraction(k, vgs), scale, target) {
                return (k, below);
            }
        }
        (k, self.sum(k, self.fraction(k, vgs)) * scale < target)
    }

    // Bounds on VGS in a rising grid interval, below and above which the line
    // test settles every step. The line test is monotonic in VGS, so a bound
    // that passes it covers everything beyond it.
    fn window(&self, k: usize, scale: f64, target: f64, segment: &mut Option<Segment>) -> (f64, f64) {
        let (start, end) = (self.points[k], self.points[k + 1]);
        let ends = self.segment(k, segment);
        let rise = ends.high - ends.low;
        if !(rise > 0.0) {
            return (f64::NEG_INFINITY, f64::INFINITY);
        }
        let span = end - start;
        let crossing = start + (target / scale - ends.low) / rise * span;
        let margin = 2.0 * ends.slack / rise * span + 1e-15 * crossing.abs();
        let (mut sure_below, mut sure_above) = (crossing - margin, crossing + margin);
        if ends.line_test(self.fraction(k, sure_below), scale, target) != Some(true) {
            sure_below = f64::NEG_INFINITY;
        }
        if ends.line_test(self.fraction(k, sure_above), scale, target) != Some(false) {
            sure_above = f64::INFINITY;
        }
        (sure_below, sure_above)
    }

    #[inline]
    fn index(&self, vgs: f64) -> usize {
        let value = vgs.clamp(self.points[0], self.points[self.points.len() - 1]);
        interval(self.points, self.per_step, value)
    }

    #[inline]
    fn fraction(&self, k: usize, vgs: f64) -> f64 {
        let value = vgs.clamp(self.points[0], self.points[self.points.len() - 1]);
        (value - self.points[k]) / (self.points[k + 1] - self.points[k])
    }

    fn sum(&self, k: usize, f: f64) -> f64 {
        let stride = QUANTITIES.len();
        let mut total = 0.0;
        for (point, share) in [(k, 1.0 - f), (k + 1, f)] {
            for corner in 0..8 {
                let weight = self.weights[corner] * share;
                if weight != 0.0 {
                    total += weight * self.data[self.offsets[corner] + point * stride] as f64;
                }
            }
        }
        total
    }

    #[inline]
    fn segment(&self, k: usize, cache: &mut Option<Segment>) -> Segment {
        match *cache {
            Some(segment) if segment.index == k => segment,
            _ => {
                let segment = self.ends(k);
                *cache = Some(segment);
                segment
            }
        }
    }

    fn ends(&self, k: usize) -> Segment {
        let stride = QUANTITIES.len();
        let (mut low, mut high, mut magnitude) = (0.0, 0.0, 0.0);
        for corner in 0..8 {
            let below = self.data[self.offsets[corner] + k * stride] as f64;
            let above = self.data[self.offsets[corner] + (k + 1) * stride] as f64;
            low += self.weights[corner] * below;
            high += self.weights[corner] * above;
            magnitude += self.weights[corner] * (below.abs() + above.abs());
        }
        Segment { index: k, low, high, slack: ROUNDING * magnitude }
    }
}

impl Segment {
    #[inline]
    fn line_test(&self, f: f64, scale: f64, target: f64) -> Option<bool> {
        let line = self.low + f * (self.high - self.low);
        if (line + self.slack) * scale < target {
            Some(true)
        } else if (line - self.slack) * scale >= target {
            Some(false)
        } else {
            None
        }
    }
}

// Index of the first peak met going down the VGS axis from its top
pub fn inversion_peak(ratios: &[f64]) -> usize {
    let mut peak = ratios.len() - 1;
    while peak > 0 && ratios[peak - 1] >= ratios[peak] {
        peak -= 1;
    }
    peak
}

#[derive(Clone, Debug, PartialEq)]
pub struct Operating {
    pub gm_id: f64,
    pub id_w: f64,
    pub gm_gds: f64,
    pub vgs: f64,
    pub vdsat: f64,
    pub vth: f64,
    pub cgg_w: f64,
    pub ft_hz: f64,
}

// ----------------------------------------------------------------------------
// Table sets and worst corners
// ----------------------------------------------------------------------------

pub struct TableSet {
    pub tables: Vec<Table>,
}

impl TableSet {
    // The nine files are read side by side, and the first failure in corner
    // order is the one reported.
    pub fn load(folder: &Path, device: &str) -> Result<TableSet, TableError> {
        let corners: Vec<(&str, i32)> = PROCESSES.iter().flat_map(|p| TEMPERATURES.iter().map(move |t| (*p, *t))).collect();
        let loaded: Vec<(PathBuf, Result<Table, TableError>)> = std::thread::scope(|scope| {
            let handles: Vec<_> = corners
                .iter()
                .map(|&(process, temp)| {
                    scope.spawn(move || {
                        let path = folder.join(format!("{}.tbl", table_name(device, process, temp)));
                        let table = Table::load(&path);
                        (path, table)
                    })
                })
                .collect();
            handles.into_iter().map(|h| h.join().unwrap_or_else(|panic| std::panic::resume_unwind(panic))).collect()
        });
        let mut tables = Vec::new();
        for (&(process, temp), (path, table)) in corners.iter().zip(loaded) {
            let table = table?;
            if table.device != device || table.process != process || table.temp != temp {
                return Err(TableError::File { file: path, message: "holds another device, process or temperature".into() });
            }
            tables.push(table);
        }
        Ok(TableSet { tables })
    }

    pub fn get(&self, process: &str, temp: i32) -> Option<&Table> {
        self.tables.iter().find(|t| t.process == process && t.temp == temp)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Worst {
    Least,
    Greatest,
}

// The first of equal values wins, so the pick never depends on a tie's order.
pub fn worst<K: Clone>(values: &[(K, f64)], which: Worst) -> Result<(K, f64), TableError> {
    if values.is_empty() {
        return Err(TableError::Query("no value to pick the worst of".into()));
    }
    if values.iter().any(|(_, v)| !v.is_finite()) {
        return Err(TableError::Query("a value to pick the worst of is not finite".into()));
    }
    let mut best = &values[0];
    for candidate in &values[1..] {
        let better = match which {
            Worst::Least => candidate.1 < best.1,
            Worst::Greatest => candidate.1 > best.1,
        };
        if better {
            best = candidate;
        }
    }
    Ok(best.clone())
}

#[cfg(test)]
mod tests {
    use super::*;

    // a table whose every quantity is a plane in the four axes
    fn plane() -> Table {
        sloped(4.0)
    }

    fn sloped(per_volt: f64) -> Table {
        let axes = [vec![0.5, 1.0, 2.0], vec![0.0, 0.4, 0.8], vec![0.05, 0.1, 0.2], vec![0.0, 0.5, 1.0, 1.5]];
        let mut data = Vec::new();
        for l in &axes[0] {
            for vsb in &axes[1] {
                for vds in &axes[2] {
                    for vgs in &axes[3] {
                        for q in 0..QUANTITIES.len() {
                            data.push((q as f64 + l + 2.0 * vsb + 3.0 * vds + per_volt * vgs) as f32);
                        }
                    }
                }
            }
        }
        Table { device: "nfet_g5v0d10v5".into(), process: "tt".into(), temp: 27, width_um: 6.0, axes, data }
    }

    #[test]
    fn interpolation_is_exact_on_a_plane() {
        let t = plane();
        let v = t.value(Quantity::Gm, 0.75, 0.3, 0.15, 1.2).unwrap();
        let want = 1.0 + 0.75 + 0.6 + 0.45 + 4.8;
        assert!((v - want).abs() < 1e-5, "{v} {want}");
        let edge = t.value(Quantity::Id, 2.0, 0.8, 0.2, 1.5).unwrap();
        assert!((edge - (2.0 + 1.6 + 0.6 + 6.0)).abs() < 1e-5);
    }

    #[test]
    fn outside_names_axis_and_value() {
        let t = plane();
        let err = t.value(Quantity::Id, 1.0, 0.81, 0.1, 1.0).unwrap_err().to_string();
        assert!(err.contains("VSB = 0.81 V"), "{err}");
        let err = t.value(Quantity::Id, 0.49, 0.0, 0.1, 1.0).unwrap_err().to_string();
        assert!(err.contains("L = 0.49 um"), "{err}");
        let err = t.value(Quantity::Id, 1.0, 0.0, 0.04, 1.0).unwrap_err().to_string();
        assert!(err.contains("VDS = 0.04"), "{err}");
        let err = t.value(Quantity::Id, 1.0, 0.0, 0.1, f64::NAN).unwrap_err().to_string();
        assert!(err.contains("VGS"), "{err}");
    }

    // ------------------------------------------------------------------------
    // Slice along VGS
    // ------------------------------------------------------------------------

    fn small_nfet() -> Table {
        Table::load(Path::new("tests/cases/tables/nfet_g5v0d10v5_tt_27.tbl")).unwrap()
    }

    fn plain_bisection(t: &Table, at: (f64, f64, f64), scale: f64, target: f64, top: f64) -> f64 {
        let (length, vsb, vds) = at;
        let (mut low, mut high) = (0.0, top);
        for _ in 0..50 {
            let middle = 0.5 * (low + high);
            if t.value(Quantity::Id, length, vsb, vds, middle).unwrap() * scale < target { low = middle } else { high = middle }
        }
        0.5 * (low + high)
    }

    #[test]
    fn quantity_index_follows_the_list() {
        for (i, q) in QUANTITIES.iter().enumerate() {
            assert_eq!(q.index(), i, "{q:?}");
        }
    }

    #[test]
    fn slice_points_match_value_to_the_bit() {
        let cases = [(plane(), (0.75, 0.3, 0.15)), (small_nfet(), (1.2, 2.2, 1.65)), (small_nfet(), (0.65, 0.0, 0.05))];
        for (t, (length, vsb, vds)) in &cases {
            let slice = t.slice(Quantity::Id, *length, *vsb, *vds).unwrap();
            let top = t.axes[3][t.axes[3].len() - 1];
            for step in 0..=720 {
                let vgs = top * step as f64 / 720.0;
                let direct = t.value(Quantity::Id, *length, *vsb, *vds, vgs).unwrap();
                assert_eq!(slice.at(vgs).unwrap().to_bits(), direct.to_bits(), "VGS = {vgs}");
            }
        }
    }

    #[test]
    fn slice_refuses_what_value_refuses() {
        let t = small_nfet();
        for (length, vsb, vds) in [(0.49, 0.0, 1.6), (8.0, 0.0, 1.6), (1.0, 3.7, 1.6), (1.0, 0.0, 1.8), (f64::NAN, 0.0, 1.6)] {
            let direct = t.value(Quantity::Id, length, vsb, vds, 1.0).unwrap_err().to_string();
            assert_eq!(t.slice(Quantity::Id, length, vsb, vds).err().map(|e| e.to_string()), Some(direct));
        }
        let slice = t.slice(Quantity::Id, 1.0, 0.0, 1.6).unwrap();
        for vgs in [-0.1, 3.7, f64::NAN] {
            let direct = t.value(Quantity::Id, 1.0, 0.0, 1.6, vgs).unwrap_err().to_string();
            assert_eq!(slice.at(vgs).err().map(|e| e.to_string()), Some(direct));
        }
    }

    // Rising, falling and flat slices, a target on a grid value, a scale
    // that is not positive and a target that is not a number
    #[test]
    fn slice_bisection_matches_a_plain_one() {
        let nfet = small_nfet();
        for (t, at) in [(&nfet, (2.0, 0.0, 1.6)), (&nfet, (0.65, 2.2, 0.04)), (&nfet, (1.2, 3.0, 1.65))] {
            let slice = t.slice(Quantity::Id, at.0, at.1, at.2).unwrap();
            let grid = slice.at(1.5).unwrap();
            let mut targets: Vec<f64> = (0..=120).map(|k| 1e-12 * 10f64.powf(k as f64 / 12.0)).collect();
            targets.extend([grid * 6.0, 0.0, -1.0, f64::NAN]);
            for target in targets {
                for scale in [6.0, 1.0, 0.0, -6.0] {
                    let want = plain_bisection(t, at, scale, target, 3.6);
                    let got = slice.bisect(scale, target, 0.0, 3.6, 50);
                    assert_eq!(got.to_bits(), want.to_bits(), "{at:?} scale {scale} target {target:e}");
                }
            }
        }
        for per_volt in [4.0, -4.0, 0.0] {
            let t = sloped(per_volt);
            let at = (0.75, 0.3, 0.15);
            let slice = t.slice(Quantity::Id, at.0, at.1, at.2).unwrap();
            for target in (0..=40).map(|k| -2.0 + 0.25 * k as f64) {
                let want = plain_bisection(&t, at, 1.0, target, 1.5);
                assert_eq!(slice.bisect(1.0, target, 0.0, 1.5, 50).to_bits(), want.to_bits(), "slope {per_volt} target {target}");
            }
        }
    }

    #[test]
    fn worst_picks_in_either_order() {
        let low = ("ss_125", 2.9e6);
        let high = ("ff_m40", 8.1e6);
        for which in [Worst::Least, Worst::Greatest] {
            let forward = worst(&[low, high], which).unwrap();
            let backward = worst(&[high, low], which).unwrap();
            assert_eq!(forward, backward);
            let want = if which == Worst::Least { low } else { high };
            assert_eq!(forward, want);
        }
        assert!(worst::<&str>(&[], Worst::Least).is_err());
        assert!(worst(&[("a", f64::NAN), ("b", 1.0)], Worst::Greatest).is_err());
    }

    #[test]
    fn inversion_peak_is_the_first_from_the_top() {
        assert_eq!(inversion_peak(&[30.0, 20.0, 17.0, 18.0, 12.0, 5.0]), 3);
        assert_eq!(inversion_peak(&[5.0, 12.0, 18.0, 17.0, 20.0, 30.0]), 5);
        assert_eq!(inversion_peak(&[20.0, 10.0, 5.0]), 0);
        assert_eq!(inversion_peak(&[7.0]), 0);
    }

    #[test]
    fn round_trip_keeps_every_byte() {
        let t = plane();
        let bytes = t.to_bytes("by a unit test");
        let folder = std::env::temp_dir().join(format!("kudzu_tables_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("plane.tbl");
        std::fs::write(&path, &bytes).unwrap();
        let back = Table::load(&path).unwrap();
        assert_eq!(back.to_bytes("by a unit test"), bytes);
        assert_eq!(back.axes, t.axes);
    }

    #[test]
    fn full_grid_matches_the_plan() {
        let g = Grid::full();
        assert_eq!(g.lengths.len(), 11);
        assert_eq!(g.vsb, vec![0.0, 0.4, 0.8, 1.2, 1.6, 2.0, 2.4, 2.8, 3.2, 3.6]);
        let vds = g.vds();
        assert_eq!(vds.len(), 38);
        assert_eq!(&vds[..4], &[0.025, 0.05, 0.1, 0.2]);
        assert_eq!(vds[37], 3.6);
        let vgs = g.vgs();
        assert_eq!(vgs.len(), 145);
        assert_eq!(vgs[144], 3.6);
        assert_eq!(table_name("pfet_g5v0d10v5", "ss", -40), "pfet_g5v0d10v5_ss_m40");
    }
}
