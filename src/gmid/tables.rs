// ----------------------------------------------------------------------------
// tables.rs        gm/ID tables: format, lookup and gm/ID queries
// ----------------------------------------------------------------------------

use std::fmt;
use std::path::{Path, PathBuf};

// ----------------------------------------------------------------------------
// Devices, corners and quantities
// ----------------------------------------------------------------------------

pub use crate::kit::devices::{DEVICES, PROCESSES};
pub const TEMPERATURES: [i32; 3] = [-40, 27, 125];

// A table is swept at one finger width and stored per um of it.
pub const WIDTH_UM: f64 = 6.0;

// current below which a table point is taken as off
const CURRENT_FLOOR: f64 = 1e-18;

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
        let bytes = std::fs::read(path).map_err(|e| fail(format!("cannot read: {e}")))?;

        let mut position = 0;
        let mut next_line = |what: &str| -> Result<String, TableError> {
            let end = bytes[position..]
                .iter()
                .position(|b| *b == b'\n')
                .ok_or_else(|| fail(format!("header ends before its {what} line")))?;
            let line = std::str::from_utf8(&bytes[position..position + end])
                .map_err(|_| fail(format!("{what} line is not text")))?
                .to_string();
            position += end + 1;
            Ok(line)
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

        let count: usize = axes.iter().map(Vec::len).product::<usize>() * QUANTITIES.len();
        let body = &bytes[position..];
        if body.len() != count * 4 {
            return Err(fail(format!("holds {} bytes of data, the grid needs {} (truncated or padded)", body.len(), count * 4)));
        }
        let data: Vec<f32> = body.chunks_exact(4).map(|c| f32::from_le_bytes([c[0], c[1], c[2], c[3]])).collect();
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
        let tolerance = 1e-9 * (high - low).abs().max(1.0);
        if !value.is_finite() || value < low - tolerance || value > high + tolerance {
            return Err(TableError::Outside { axis: AXIS_NAMES[axis], value, low, high, unit: AXIS_UNITS[axis] });
        }
        let value = value.clamp(low, high);
        let i = points.partition_point(|p| *p <= value).clamp(1, points.len() - 1) - 1;
        let fraction = (value - points[i]) / (points[i + 1] - points[i]);
        Ok((i, fraction))
    }

    // Current is interpolated in its logarithm and the conductances as shares
    // of it, which follow the exponential of weak inversion between grid
    // points. Across VSB each neighbour is read at the same overdrive, its VGS
    // moved by the change of threshold, because at one VGS the body turns a
    // moderately inverted device into a weakly inverted one.
    pub fn value(&self, quantity: Quantity, length: f64, vsb: f64, vds: f64, vgs: f64) -> Result<f64, TableError> {
        Ok(self.all(length, vsb, vds, vgs)?[quantity.index()])
    }

    // every quantity at one point, in the order of QUANTITIES
    pub fn all(&self, length: f64, vsb: f64, vds: f64, vgs: f64) -> Result<[f64; 8], TableError> {
        let brackets = self.brackets([length, vsb, vds, vgs])?;
        let vth = self.blend(brackets, |t, x| t.at_index(Quantity::Vth, x));
        let vgs_axis = &self.axes[3];
        let (low, high) = (vgs_axis[0], vgs_axis[vgs_axis.len() - 1]);
        let (i, f) = brackets[1];

        // log current and shares of it, blended over the two VSB neighbours
        let mut sums = [0.0; 4];
        for (k, weight) in [(i, 1.0 - f), (i + 1, f)] {
            if weight == 0.0 {
                continue;
            }
            let mut at_grid = brackets;
            at_grid[1] = (k.min(self.axes[1].len() - 2), if k + 1 >= self.axes[1].len() { 1.0 } else { 0.0 });
            let grid_vth = self.blend(at_grid, |t, x| t.at_index(Quantity::Vth, x));
            let shifted = (vgs + grid_vth - vth).clamp(low, high);
            at_grid[3] = self.bracket(3, shifted)?;
            let side = self.blend4(at_grid, |t, x| {
                let id = t.at_index(Quantity::Id, x).max(CURRENT_FLOOR);
                [id.ln(), t.at_index(Quantity::Gm, x) / id, t.at_index(Quantity::Gds, x) / id, t.at_index(Quantity::Gmb, x) / id]
            });
            for (sum, value) in sums.iter_mut().zip(side) {
                *sum += weight * value;
            }
        }
        let id = sums[0].exp();
        let mut out = [0.0; 8];
        for q in QUANTITIES {
            out[q.index()] = match q {
                Quantity::Id => id,
                Quantity::Gm => id * sums[1],
                Quantity::Gds => id * sums[2],
                Quantity::Gmb => id * sums[3],
                Quantity::Vth => vth,
                other => self.blend(brackets, |t, x| t.at_index(other, x)),
            };
        }
        Ok(out)
    }

    fn blend(&self, brackets: [(usize, f64); 4], get: impl Fn(&Table, [usize; 4]) -> f64) -> f64 {
        self.blend4(brackets, |t, x| [get(t, x), 0.0, 0.0, 0.0])[0]
    }

    fn blend4(&self, brackets: [(usize, f64); 4], get: impl Fn(&Table, [usize; 4]) -> [f64; 4]) -> [f64; 4] {
        let mut total = [0.0; 4];
        for corner in 0..16 {
            let mut weight = 1.0;
            let mut index = [0; 4];
            for axis in 0..4 {
                let (i, f) = brackets[axis];
                let upper = corner >> axis & 1 == 1;
                index[axis] = i + upper as usize;
                weight *= if upper { f } else { 1.0 - f };
            }
            if weight != 0.0 {
                for (t, v) in total.iter_mut().zip(get(self, index)) {
                    *t += weight * v;
                }
            }
        }
        total
    }

    // linear in every axis
    pub fn linear(&self, quantity: Quantity, length: f64, vsb: f64, vds: f64, vgs: f64) -> Result<f64, TableError> {
        let brackets = self.brackets([length, vsb, vds, vgs])?;
        Ok(self.blend(brackets, |t, x| t.at_index(quantity, x)))
    }

    fn brackets(&self, query: [f64; 4]) -> Result<[(usize, f64); 4], TableError> {
        let mut brackets = [(0, 0.0); 4];
        for axis in 0..4 {
            brackets[axis] = self.bracket(axis, query[axis])?;
        }
        Ok(brackets)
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
        let axes = [vec![0.5, 1.0, 2.0], vec![0.0, 0.4, 0.8], vec![0.05, 0.1, 0.2], vec![0.0, 0.5, 1.0, 1.5]];
        let mut data = Vec::new();
        for l in &axes[0] {
            for vsb in &axes[1] {
                for vds in &axes[2] {
                    for vgs in &axes[3] {
                        for q in 0..QUANTITIES.len() {
                            data.push((q as f64 + l + 2.0 * vsb + 3.0 * vds + 4.0 * vgs) as f32);
                        }
                    }
                }
            }
        }
        Table { device: "nfet_g5v0d10v5".into(), process: "tt".into(), temp: 27, width_um: 6.0, axes, data }
    }

    #[test]
    fn capacitances_are_linear_between_grid_points() {
        let t = plane();
        let v = t.value(Quantity::Cgg, 0.75, 0.3, 0.15, 1.2).unwrap();
        let want = 4.0 + 0.75 + 0.6 + 0.45 + 4.8;
        assert!((v - want).abs() < 1e-5, "{v} {want}");
        let edge = t.value(Quantity::Vdsat, 2.0, 0.8, 0.2, 1.5).unwrap();
        assert!((edge - (7.0 + 2.0 + 1.6 + 0.6 + 6.0)).abs() < 1e-5);
    }

    // A weakly inverted device: current exponential in VGS less a threshold
    // that rises with VSB, with gm, gds and gmb fixed shares of it
    const SLOPE: f64 = 1.0 / (1.3 * 0.02585);

    fn threshold(vsb: f64) -> f64 {
        0.6 + 0.25 * vsb
    }

    fn weak() -> Table {
        let axes = [vec![1.0, 2.0], vec![0.0, 0.4, 0.8], vec![0.5, 1.0], vec![0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6]];
        let mut data = Vec::new();
        for _ in &axes[0] {
            for vsb in &axes[1] {
                for _ in &axes[2] {
                    for vgs in &axes[3] {
                        let id = 1e-7 * (SLOPE * (vgs - threshold(*vsb))).exp();
                        for q in QUANTITIES {
                            data.push(match q {
                                Quantity::Id => id,
                                Quantity::Gm => SLOPE * id,
                                Quantity::Gds => 0.01 * id,
                                Quantity::Gmb => 0.3 * SLOPE * id,
                                Quantity::Vth => threshold(*vsb),
                                _ => 1e-15,
                            } as f32);
                        }
                    }
                }
            }
        }
        Table { device: "nfet_g5v0d10v5".into(), process: "tt".into(), temp: 27, width_um: 6.0, axes, data }
    }

    #[test]
    fn weak_inversion_follows_the_exponential_between_grid_points() {
        let t = weak();
        for (vsb, vgs) in [(0.2, 0.33), (0.55, 0.47), (0.7, 0.12)] {
            let want = 1e-7 * (SLOPE * (vgs - threshold(vsb))).exp();
            let id = t.value(Quantity::Id, 1.5, vsb, 0.7, vgs).unwrap();
            assert!((id / want - 1.0).abs() < 1e-5, "VSB {vsb} VGS {vgs}: {id:e} against {want:e}");
            let gm = t.value(Quantity::Gm, 1.5, vsb, 0.7, vgs).unwrap();
            assert!((gm / id / SLOPE - 1.0).abs() < 1e-5, "gm/ID {}", gm / id);
            let gmb = t.value(Quantity::Gmb, 1.5, vsb, 0.7, vgs).unwrap();
            assert!((gmb / id / (0.3 * SLOPE) - 1.0).abs() < 1e-5);
        }
        // a linear blend of the grid currents would be off by far more
        let linear = t.linear(Quantity::Id, 1.5, 0.2, 0.7, 0.33).unwrap();
        let want = 1e-7 * (SLOPE * (0.33 - threshold(0.2))).exp();
        assert!(linear / want > 1.5, "{}", linear / want);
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
