// ----------------------------------------------------------------------------
// network.rs       DC and AC solution of a device network
// ----------------------------------------------------------------------------

use std::ops::{Add, Div, Mul, Neg, Sub};

use crate::kit::Polarity;

// ----------------------------------------------------------------------------
// Device model
// ----------------------------------------------------------------------------

// Operating point of one device, from source-referred magnitudes. gmb is the
// gain from the body towards forward bias, as ngspice gives it.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Operating {
    pub id: f64,
    pub gm: f64,
    pub gds: f64,
    pub gmb: f64,
    pub cgs: f64,
    pub cgd: f64,
    // drain and source junctions to the body
    pub cdb: f64,
    pub csb: f64,
}

pub trait Devices {
    fn operating(&self, polarity: Polarity, length: f64, width: f64, vgs: f64, vds: f64, vsb: f64) -> Result<Operating, String>;
}

// ----------------------------------------------------------------------------
// Network
// ----------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct Net {
    pub name: String,
    // a net held by a source, with its DC value and its AC share of the supply ripple
    pub fixed: Option<(f64, f64)>,
}

#[derive(Clone, Debug)]
pub enum Kind {
    Mos { polarity: Polarity, length: f64, width: f64 },
    Resistor { ohms: f64 },
    Capacitor { farads: f64 },
}

#[derive(Clone, Debug)]
pub struct Element {
    pub name: String,
    pub kind: Kind,
    // drain, gate, source, body for a device; both ends for the others
    pub nets: Vec<usize>,
}

#[derive(Clone, Debug, Default)]
pub struct Network {
    pub nets: Vec<Net>,
    pub elements: Vec<Element>,
}

// Leakage to ground on every free net, so no net floats. A net whose devices
// are all off (the tail of the idle input pair) made Newton cycle between
// table segments at 1 pS; 1 nS holds it and moves no branch by more than a few nA.
const GMIN: f64 = 1e-9;
const AC_GMIN: f64 = 1e-12;
// largest change of a net in one Newton step
const STEP_LIMIT: f64 = 0.25;
const MAX_ITERATIONS: usize = 200;
const VOLTAGE_TOLERANCE: f64 = 1e-7;
// a device below this VDS is taken as a resistor through the origin
const VDS_FLOOR: f64 = 0.025;

impl Network {
    pub fn net(&mut self, name: &str) -> usize {
        if let Some(index) = self.nets.iter().position(|n| n.name == name) {
            return index;
        }
        self.nets.push(Net { name: name.into(), fixed: None });
        self.nets.len() - 1
    }

    pub fn index(&self, name: &str) -> Result<usize, String> {
        self.nets.iter().position(|n| n.name == name).ok_or_else(|| format!("no net {name}"))
    }

    pub fn fix(&mut self, name: &str, dc: f64, ripple: f64) {
        let index = self.net(name);
        self.nets[index].fixed = Some((dc, ripple));
    }

    pub fn mos(&mut self, name: &str, polarity: Polarity, length: f64, width: f64, nets: [&str; 4]) {
        let nets = nets.iter().map(|n| self.net(n)).collect();
        self.elements.push(Element { name: name.into(), kind: Kind::Mos { polarity, length, width }, nets });
    }

    pub fn resistor(&mut self, name: &str, ohms: f64, nets: [&str; 2]) {
        let nets = nets.iter().map(|n| self.net(n)).collect();
        self.elements.push(Element { name: name.into(), kind: Kind::Resistor { ohms }, nets });
    }

    pub fn capacitor(&mut self, name: &str, farads: f64, nets: [&str; 2]) {
        let nets = nets.iter().map(|n| self.net(n)).collect();
        self.elements.push(Element { name: name.into(), kind: Kind::Capacitor { farads }, nets });
    }

    fn free(&self) -> Vec<Option<usize>> {
        let mut count = 0;
        self.nets
            .iter()
            .map(|n| {
                n.fixed.is_none().then(|| {
                    count += 1;
                    count - 1
                })
            })
            .collect()
    }
}

// ----------------------------------------------------------------------------
// Device currents
// ----------------------------------------------------------------------------

// Current into each terminal (drain, gate, source, body) and its derivatives
// with respect to each terminal voltage
struct Stamp {
    current: [f64; 4],
    jacobian: [[f64; 4]; 4],
}

// The source is the terminal nearer the body's rail, so a device conducting
// backwards is solved with its ends swapped.
fn mos_stamp(devices: &dyn Devices, polarity: Polarity, length: f64, width: f64, v: [f64; 4]) -> Result<Stamp, String> {
    let sign = match polarity {
        Polarity::N => 1.0,
        Polarity::P => -1.0,
    };
    let [vd, vg, vs, vb] = v.map(|x| sign * x);
    let swapped = vd < vs;
    let (d, s) = if swapped { (vs, vd) } else { (vd, vs) };
    let vgs = (vg - s).clamp(0.0, 3.6);
    let vds = d - s;
    let vsb = (s - vb).clamp(0.0, 3.6);
    let op = devices.operating(polarity, length, width, vgs, vds.max(VDS_FLOOR).min(3.6), vsb)?;

    // below the floor, current and its gains scale with VDS to zero
    let (id, gm, gds, gmb) = if vds < VDS_FLOOR {
        let scale = vds / VDS_FLOOR;
        (op.id * scale, op.gm * scale, op.id / VDS_FLOOR, op.gmb * scale)
    } else {
        (op.id, op.gm, op.gds, op.gmb)
    };
    let gm = if vg - s < 0.0 || vg - s > 3.6 { 0.0 } else { gm };
    let gmb = if s - vb < 0.0 || s - vb > 3.6 { 0.0 } else { gmb };

    // channel current from the oriented drain to the oriented source, and its
    // derivatives in the mirrored voltages (d, g, s, b)
    let mut slope = [gds, gm, -(gds + gm + gmb), gmb];
    let (drain_slot, source_slot) = if swapped { (2, 0) } else { (0, 2) };
    if swapped {
        slope.swap(0, 2);
    }
    let mut current = [0.0; 4];
    current[drain_slot] = sign * id;
    current[source_slot] = -sign * id;
    let mut jacobian = [[0.0; 4]; 4];
    for k in 0..4 {
        // d(sign * id)/d(v_k) = sign * slope_k * sign
        jacobian[drain_slot][k] = slope[k];
        jacobian[source_slot][k] = -slope[k];
    }
    Ok(Stamp { current, jacobian })
}

// ----------------------------------------------------------------------------
// Linear algebra
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Complex {
    pub re: f64,
    pub im: f64,
}

impl Complex {
    pub fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }

    pub fn abs(self) -> f64 {
        self.re.hypot(self.im)
    }

    pub fn arg(self) -> f64 {
        self.im.atan2(self.re)
    }
}

impl Add for Complex {
    type Output = Complex;
    fn add(self, o: Complex) -> Complex {
        Complex::new(self.re + o.re, self.im + o.im)
    }
}

impl Sub for Complex {
    type Output = Complex;
    fn sub(self, o: Complex) -> Complex {
        Complex::new(self.re - o.re, self.im - o.im)
    }
}

impl Mul for Complex {
    type Output = Complex;
    fn mul(self, o: Complex) -> Complex {
        Complex::new(self.re * o.re - self.im * o.im, self.re * o.im + self.im * o.re)
    }
}

impl Div for Complex {
    type Output = Complex;
    fn div(self, o: Complex) -> Complex {
        let d = o.re * o.re + o.im * o.im;
        Complex::new((self.re * o.re + self.im * o.im) / d, (self.im * o.re - self.re * o.im) / d)
    }
}

impl Neg for Complex {
    type Output = Complex;
    fn neg(self) -> Complex {
        Complex::new(-self.re, -self.im)
    }
}

pub trait Scalar: Copy + Add<Output = Self> + Sub<Output = Self> + Mul<Output = Self> + Div<Output = Self> {
    fn magnitude(self) -> f64;
}

impl Scalar for f64 {
    fn magnitude(self) -> f64 {
        self.abs()
    }
}

// the 1-norm, which is enough to choose a pivot and costs no square root
impl Scalar for Complex {
    fn magnitude(self) -> f64 {
        self.re.abs() + self.im.abs()
    }
}

// Gaussian elimination with partial pivoting, in place
pub fn solve<T: Scalar>(matrix: &mut [Vec<T>], rhs: &mut [T]) -> Result<Vec<T>, String> {
    let n = rhs.len();
    for column in 0..n {
        let pivot = (column..n).max_by(|a, b| matrix[*a][column].magnitude().total_cmp(&matrix[*b][column].magnitude())).unwrap();
        if !(matrix[pivot][column].magnitude() > 1e-30) {
            return Err(format!("singular network matrix at unknown {column}"));
        }
        matrix.swap(column, pivot);
        rhs.swap(column, pivot);
        for row in column + 1..n {
            let factor = matrix[row][column] / matrix[column][column];
            if factor.magnitude() == 0.0 {
                continue;
            }
            for k in column..n {
                let term = factor * matrix[column][k];
                matrix[row][k] = matrix[row][k] - term;
            }
            let term = factor * rhs[column];
            rhs[row] = rhs[row] - term;
        }
    }
    let mut x = rhs.to_vec();
    for row in (0..n).rev() {
        let mut sum = rhs[row];
        for k in row + 1..n {
            sum = sum - matrix[row][k] * x[k];
        }
        x[row] = sum / matrix[row][row];
    }
    Ok(x)
}

// ----------------------------------------------------------------------------
// DC solution
// ----------------------------------------------------------------------------

pub struct Solution {
    // voltage of every net, fixed ones included
    pub voltages: Vec<f64>,
    pub iterations: usize,
}

impl Network {
    // currents into every net and the Jacobian over the free nets
    fn residual(&self, devices: &dyn Devices, v: &[f64], free: &[Option<usize>], jacobian: &mut [Vec<f64>]) -> Result<Vec<f64>, String> {
        let unknowns = jacobian.len();
        let mut f = vec![0.0; unknowns];
        for row in jacobian.iter_mut() {
            row.iter_mut().for_each(|x| *x = 0.0);
        }
        for (net, slot) in free.iter().enumerate() {
            if let Some(i) = slot {
                f[*i] += GMIN * v[net];
                jacobian[*i][*i] += GMIN;
            }
        }
        for element in &self.elements {
            match &element.kind {
                Kind::Mos { polarity, length, width } => {
                    let terminals: [usize; 4] = element.nets.clone().try_into().unwrap();
                    let stamp = mos_stamp(devices, *polarity, *length, *width, terminals.map(|n| v[n]))
                        .map_err(|e| format!("{}: {e}", element.name))?;
                    for (row_terminal, net) in terminals.iter().enumerate() {
                        let Some(row) = free[*net] else { continue };
                        f[row] += stamp.current[row_terminal];
                        for (column_terminal, other) in terminals.iter().enumerate() {
                            if let Some(column) = free[*other] {
                                jacobian[row][column] += stamp.jacobian[row_terminal][column_terminal];
                            }
                        }
                    }
                }
                Kind::Resistor { ohms } => {
                    let (a, b) = (element.nets[0], element.nets[1]);
                    let g = 1.0 / ohms;
                    let current = g * (v[a] - v[b]);
                    for (net, other, sign) in [(a, b, 1.0), (b, a, -1.0)] {
                        if let Some(row) = free[net] {
                            f[row] += sign * current;
                            jacobian[row][row] += g;
                            if let Some(column) = free[other] {
                                jacobian[row][column] -= g;
                            }
                        }
                    }
                }
                Kind::Capacitor { .. } => {}
            }
        }
        Ok(f)
    }

    // Damped Newton from the guess, which gives every net a voltage
    pub fn solve_dc(&self, devices: &dyn Devices, guess: &[f64]) -> Result<Solution, String> {
        if guess.len() != self.nets.len() {
            return Err(format!("{} guesses for {} nets", guess.len(), self.nets.len()));
        }
        let free = self.free();
        let unknowns = free.iter().flatten().count();
        let mut v: Vec<f64> = guess.to_vec();
        for (net, n) in self.nets.iter().enumerate() {
            if let Some((dc, _)) = n.fixed {
                v[net] = dc;
            }
        }
        let mut jacobian = vec![vec![0.0; unknowns]; unknowns];
        for iteration in 1..=MAX_ITERATIONS {
            let f = self.residual(devices, &v, &free, &mut jacobian)?;
            let mut rhs: Vec<f64> = f.iter().map(|x| -x).collect();
            let step = solve(&mut jacobian, &mut rhs)?;
            let largest = step.iter().fold(0.0_f64, |m, x| m.max(x.abs()));
            let scale = if largest > STEP_LIMIT { STEP_LIMIT / largest } else { 1.0 };
            for (net, slot) in free.iter().enumerate() {
                if let Some(i) = slot {
                    v[net] += scale * step[*i];
                }
            }
            if std::env::var("DBG_NEWTON").is_ok() {
                let worst = free.iter().enumerate().filter_map(|(n, s)| s.map(|i| (n, step[i]))).max_by(|a, b| a.1.abs().total_cmp(&b.1.abs())).unwrap();
                eprintln!("it {iteration} largest {largest:.3e} at {} {:.4}", self.nets[worst.0].name, v[worst.0]);
            }
            if largest < VOLTAGE_TOLERANCE {
                return Ok(Solution { voltages: v, iterations: iteration });
            }
        }
        Err(format!("no DC solution within {MAX_ITERATIONS} Newton steps"))
    }

    // current that a fixed net's source delivers into the network
    pub fn source_current(&self, devices: &dyn Devices, v: &[f64], net: usize) -> Result<f64, String> {
        let mut total = 0.0;
        for element in &self.elements {
            match &element.kind {
                Kind::Mos { polarity, length, width } => {
                    let terminals: [usize; 4] = element.nets.clone().try_into().unwrap();
                    if !terminals.contains(&net) {
                        continue;
                    }
                    let stamp = mos_stamp(devices, *polarity, *length, *width, terminals.map(|n| v[n]))?;
                    for (slot, terminal) in terminals.iter().enumerate() {
                        if *terminal == net {
                            total += stamp.current[slot];
                        }
                    }
                }
                Kind::Resistor { ohms } => {
                    let (a, b) = (element.nets[0], element.nets[1]);
                    if a == net {
                        total += (v[a] - v[b]) / ohms;
                    }
                    if b == net {
                        total += (v[b] - v[a]) / ohms;
                    }
                }
                Kind::Capacitor { .. } => {}
            }
        }
        Ok(total)
    }

    // every device's operating point at a solution, oriented as it conducts
    pub fn operating_points(&self, devices: &dyn Devices, v: &[f64]) -> Result<Vec<Option<Oriented>>, String> {
        self.elements
            .iter()
            .map(|element| {
                let Kind::Mos { polarity, length, width } = &element.kind else { return Ok(None) };
                let sign = match polarity {
                    Polarity::N => 1.0,
                    Polarity::P => -1.0,
                };
                let [d, g, s, b]: [usize; 4] = element.nets.clone().try_into().unwrap();
                let (d, s) = if sign * v[d] < sign * v[s] { (s, d) } else { (d, s) };
                let vgs = sign * (v[g] - v[s]);
                let vds = sign * (v[d] - v[s]);
                let vsb = sign * (v[s] - v[b]);
                let op = devices
                    .operating(*polarity, *length, *width, vgs.clamp(0.0, 3.6), vds.clamp(VDS_FLOOR, 3.6), vsb.clamp(0.0, 3.6))
                    .map_err(|e| format!("{}: {e}", element.name))?;
                Ok(Some(Oriented { drain: d, gate: g, source: s, body: b, vgs, vds, vsb, op }))
            })
            .collect()
    }
}

#[derive(Clone, Debug)]
pub struct Oriented {
    pub drain: usize,
    pub gate: usize,
    pub source: usize,
    pub body: usize,
    pub vgs: f64,
    pub vds: f64,
    pub vsb: f64,
    pub op: Operating,
}

// ----------------------------------------------------------------------------
// AC solution
// ----------------------------------------------------------------------------

// Linearised network at one operating point
pub struct Linear {
    free: Vec<Option<usize>>,
    unknowns: usize,
    // conductances and capacitances between pairs of nets, and
    // transconductances (from, to, control plus, control minus, g)
    conductance: Vec<(usize, usize, f64)>,
    capacitance: Vec<(usize, usize, f64)>,
    transconductance: Vec<(usize, usize, usize, usize, f64)>,
}

impl Network {
    pub fn linearise(&self, points: &[Option<Oriented>]) -> Linear {
        let free = self.free();
        let unknowns = free.iter().flatten().count();
        let mut linear = Linear { free, unknowns, conductance: Vec::new(), capacitance: Vec::new(), transconductance: Vec::new() };
        for (element, point) in self.elements.iter().zip(points) {
            match (&element.kind, point) {
                (Kind::Resistor { ohms }, _) => linear.conductance.push((element.nets[0], element.nets[1], 1.0 / ohms)),
                (Kind::Capacitor { farads }, _) => linear.capacitance.push((element.nets[0], element.nets[1], *farads)),
                (Kind::Mos { .. }, Some(p)) => {
                    let mut o = p.op;
                    if let Ok(spec) = std::env::var("DBG_SCALE") {
                        for item in spec.split(';') {
                            let f: Vec<&str> = item.split(':').collect();
                            if f.len() == 3 && f[0] == element.name {
                                let k: f64 = f[2].parse().unwrap();
                                match f[1] { "c" => { o.cgs *= k; o.cgd *= k; o.cdb *= k; o.csb *= k; } "gm" => { o.gm *= k; } "cgd" => { o.cgd *= k; } "cgs" => { o.cgs *= k; } "j" => { o.cdb *= k; o.csb *= k; } _ => {} }
                            }
                        }
                    }
                    let o = &o;
                    // current from drain to source; a PMOS is the mirror image
                    // and gives the same stamps
                    linear.transconductance.push((p.drain, p.source, p.gate, p.source, o.gm));
                    linear.transconductance.push((p.drain, p.source, p.body, p.source, o.gmb));
                    linear.conductance.push((p.drain, p.source, o.gds));
                    linear.capacitance.push((p.gate, p.source, o.cgs));
                    linear.capacitance.push((p.gate, p.drain, o.cgd));
                    linear.capacitance.push((p.drain, p.body, o.cdb));
                    linear.capacitance.push((p.source, p.body, o.csb));
                }
                (Kind::Mos { .. }, None) => {}
            }
        }
        linear
    }
}

impl Linear {
    // total capacitance from a net to every other
    pub fn capacitance_at(&self, net: usize) -> f64 {
        self.capacitance.iter().filter(|(a, b, _)| (*a == net) != (*b == net)).map(|(_, _, c)| c).sum()
    }

    pub fn add_capacitance(&mut self, a: usize, b: usize, farads: f64) {
        self.capacitance.push((a, b, farads));
    }

    // Free-net voltages at one frequency, with every fixed net at its given value
    pub fn solve(&self, frequency: f64, fixed: &dyn Fn(usize) -> Complex) -> Result<Vec<Complex>, String> {
        let n = self.unknowns;
        let mut matrix = vec![vec![Complex::default(); n]; n];
        let mut rhs = vec![Complex::default(); n];
        let omega = 2.0 * std::f64::consts::PI * frequency;
        let value = |net: usize| -> Option<usize> { self.free[net] };

        // admittance y between a and b
        let mut stamp = |a: usize, b: usize, y: Complex| {
            for (row_net, col_net, sign) in [(a, a, 1.0), (a, b, -1.0), (b, b, 1.0), (b, a, -1.0)] {
                let Some(row) = value(row_net) else { continue };
                let term = Complex::new(sign * y.re, sign * y.im);
                match value(col_net) {
                    Some(column) => matrix[row][column] = matrix[row][column] + term,
                    None => rhs[row] = rhs[row] - term * fixed(col_net),
                }
            }
        };
        for (a, b, g) in &self.conductance {
            stamp(*a, *b, Complex::new(*g, 0.0));
        }
        for (a, b, c) in &self.capacitance {
            stamp(*a, *b, Complex::new(0.0, omega * c));
        }
        for i in self.free.iter().flatten() {
            matrix[*i][*i] = matrix[*i][*i] + Complex::new(AC_GMIN, 0.0);
        }
        // g (v_plus - v_minus) leaves `from` and enters `to`
        for (from, to, plus, minus, g) in &self.transconductance {
            for (row_net, sign) in [(*from, 1.0), (*to, -1.0)] {
                let Some(row) = value(row_net) else { continue };
                for (control, control_sign) in [(*plus, 1.0), (*minus, -1.0)] {
                    let term = Complex::new(sign * control_sign * g, 0.0);
                    match value(control) {
                        Some(column) => matrix[row][column] = matrix[row][column] + term,
                        None => rhs[row] = rhs[row] - term * fixed(control),
                    }
                }
            }
        }
        solve(&mut matrix, &mut rhs)
    }

    pub fn slot(&self, net: usize) -> Option<usize> {
        self.free[net]
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // square law with a threshold of 0.5 V, k = 100 uA/V2 per um/um, lambda 0.1
    struct Square;

    impl Devices for Square {
        fn operating(&self, _p: Polarity, length: f64, width: f64, vgs: f64, vds: f64, _vsb: f64) -> Result<Operating, String> {
            let k = 100e-6 * width / length;
            let vov = (vgs - 0.5).max(0.0);
            let (id, gm, gds) = if vds >= vov {
                let id = 0.5 * k * vov * vov * (1.0 + 0.1 * vds);
                (id, k * vov * (1.0 + 0.1 * vds), 0.5 * k * vov * vov * 0.1)
            } else {
                (k * (vov - vds / 2.0) * vds, k * vds, k * (vov - vds))
            };
            Ok(Operating { id, gm, gds, cgs: 1e-15 * width * length, ..Default::default() })
        }
    }

    fn diode_network(polarity: Polarity) -> Network {
        let mut n = Network::default();
        n.fix("VDD", 3.0, 1.0);
        n.fix("VSS", 0.0, 0.0);
        match polarity {
            Polarity::N => {
                n.resistor("r1", 100e3, ["VDD", "x"]);
                n.mos("m1", Polarity::N, 1.0, 10.0, ["x", "x", "VSS", "VSS"]);
            }
            Polarity::P => {
                n.mos("m1", Polarity::P, 1.0, 10.0, ["x", "x", "VDD", "VDD"]);
                n.resistor("r1", 100e3, ["x", "VSS"]);
            }
        }
        n
    }

    #[test]
    fn diode_and_resistor_meet_on_both_polarities() {
        for polarity in [Polarity::N, Polarity::P] {
            let n = diode_network(polarity);
            let s = n.solve_dc(&Square, &[3.0, 0.0, 1.5]).unwrap();
            let x = s.voltages[n.index("x").unwrap()];
            // the square law at the diode's VGS must carry (3 - VGS)/100k
            let vgs = if polarity == Polarity::N { x } else { 3.0 - x };
            let current = (3.0 - vgs) / 100e3;
            let k = 100e-6 * 10.0;
            let law = 0.5 * k * (vgs - 0.5).powi(2) * (1.0 + 0.1 * vgs);
            assert!((law - current).abs() < 3.0 * GMIN, "{polarity:?}: {law} {current}");
            let supply = n.source_current(&Square, &s.voltages, n.index("VDD").unwrap()).unwrap();
            // the leakage to ground of the one free net is all that differs
            assert!((supply.abs() - current).abs() < GMIN * 3.0, "{supply} {current}");
        }
    }

    #[test]
    fn backwards_device_conducts_the_same() {
        // a device with drain and source named the other way round
        let mut n = Network::default();
        n.fix("VDD", 3.0, 0.0);
        n.fix("VSS", 0.0, 0.0);
        n.fix("G", 3.0, 0.0);
        n.resistor("r1", 10e3, ["VDD", "x"]);
        n.mos("m1", Polarity::N, 1.0, 10.0, ["VSS", "G", "x", "VSS"]);
        let s = n.solve_dc(&Square, &[3.0, 0.0, 3.0, 1.0]).unwrap();
        let x = s.voltages[n.index("x").unwrap()];
        assert!(x > 0.0 && x < 0.5, "{x}");
        let current = (3.0 - x) / 10e3;
        let k = 100e-6 * 10.0;
        assert!((k * (2.5 - x / 2.0) * x - current).abs() < 1e-9);
    }

    #[test]
    fn rc_low_pass_meets_its_corner_formula() {
        let mut n = Network::default();
        n.fix("IN", 0.0, 1.0);
        n.fix("VSS", 0.0, 0.0);
        n.resistor("r", 1e3, ["IN", "out"]);
        n.capacitor("c", 1e-9, ["out", "VSS"]);
        let s = n.solve_dc(&Square, &[0.0, 0.0, 0.0]).unwrap();
        let points = n.operating_points(&Square, &s.voltages).unwrap();
        let linear = n.linearise(&points);
        let input = n.index("IN").unwrap();
        let corner = 1.0 / (2.0 * std::f64::consts::PI * 1e3 * 1e-9);
        let x = linear.solve(corner, &|net| if net == input { Complex::new(1.0, 0.0) } else { Complex::default() }).unwrap();
        let out = x[linear.slot(n.index("out").unwrap()).unwrap()];
        assert!((out.abs() - 0.5f64.sqrt()).abs() < 1e-6, "{}", out.abs());
        assert!((out.arg().to_degrees() + 45.0).abs() < 1e-4);
    }

    #[test]
    fn common_source_gain_is_gm_times_load() {
        let mut n = Network::default();
        n.fix("VDD", 3.0, 0.0);
        n.fix("VSS", 0.0, 0.0);
        n.fix("IN", 1.0, 1.0);
        n.resistor("rl", 20e3, ["VDD", "out"]);
        n.mos("m1", Polarity::N, 1.0, 10.0, ["out", "IN", "VSS", "VSS"]);
        let s = n.solve_dc(&Square, &[3.0, 0.0, 1.0, 2.0]).unwrap();
        let points = n.operating_points(&Square, &s.voltages).unwrap();
        let op = points[1].as_ref().unwrap().op;
        let linear = n.linearise(&points);
        let input = n.index("IN").unwrap();
        let x = linear.solve(1.0, &|net| if net == input { Complex::new(1.0, 0.0) } else { Complex::default() }).unwrap();
        let gain = x[linear.slot(n.index("out").unwrap()).unwrap()];
        let hand = -op.gm / (1.0 / 20e3 + op.gds);
        assert!((gain.re - hand).abs() < 1e-6 * hand.abs(), "{} {hand}", gain.re);
    }

    #[test]
    fn singular_and_wrong_guesses_fail() {
        let n = diode_network(Polarity::N);
        assert!(n.solve_dc(&Square, &[0.0]).is_err());
        let mut m = vec![vec![1.0, 2.0], vec![2.0, 4.0]];
        assert!(solve(&mut m, &mut [1.0, 2.0]).is_err());
    }
}
