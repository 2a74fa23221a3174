// ----------------------------------------------------------------------------
// dac_buffer.rs    class-AB buffer with cascoded Miller compensation
// ----------------------------------------------------------------------------

use std::f64::consts::PI;
use std::fmt::Write;

use crate::kit::Polarity;
use crate::kit::passives::{CAPACITOR_MODEL, CAPACITOR_SHORT_NAME, MIM_F_PER_UM2, RESISTOR_MODEL};
use crate::sizing::design::Design;
use crate::sizing::model::{resistor_length, Env, ResistorModel};
use crate::sizing::network::{Complex, Network, Oriented};
use crate::sizing::strings;

// ----------------------------------------------------------------------------
// Topology
// ----------------------------------------------------------------------------

pub const PORTS: [&str; 5] = ["INP", "INN", "OUT", "VDD", "VSS"];

#[derive(Clone, Debug)]
pub struct Part {
    pub name: &'static str,
    pub role: &'static str,
    pub polarity: Polarity,
    // drain, gate, source, bulk
    pub nets: [&'static str; 4],
    pub length: f64,
    pub fingers: u32,
}

// A resistor is a series string of units. Until the block's unit is chosen
// each one is a single body of the length its wanted value needs.
#[derive(Clone, Debug)]
pub struct Resistor {
    pub name: &'static str,
    pub role: &'static str,
    pub nets: [&'static str; 2],
    pub width: f64,
    pub unit_length: f64,
    pub units: u32,
    pub wanted: f64,
}

impl Resistor {
    fn single(name: &'static str, role: &'static str, nets: [&'static str; 2], width: f64, ohms: f64) -> Resistor {
        Resistor { name, role, nets, width, unit_length: resistor_length(width, ohms), units: 1, wanted: ohms }
    }

    // drawn value at the typical sheet
    pub fn ohms(&self) -> f64 {
        strings::string_value(self.width, self.unit_length, self.units)
    }

    pub fn at(&self, env: &Env, model: ResistorModel) -> f64 {
        self.units as f64 * env.resistance_with(model, self.width, self.unit_length)
    }
}

#[derive(Clone, Debug)]
pub struct Capacitor {
    pub name: &'static str,
    pub role: &'static str,
    // top plate first
    pub nets: [&'static str; 2],
    pub side: f64,
    pub farads: f64,
}

// The grid the search walks
#[derive(Clone, Debug, PartialEq)]
pub struct Knobs {
    pub unit_a: f64,
    pub tail_units: u32,
    pub top_units: u32,
    pub stack_units: u32,
    pub l_source: f64,
    pub l_cascode: f64,
    pub l_output: f64,
    pub output_scale: f64,
    pub floating_scale: f64,
    pub class_ab_share: f64,
    pub cascode_gm_id: f64,
    pub iq_aim: f64,
}

#[derive(Clone, Debug)]
pub struct Sizing {
    pub knobs: Knobs,
    pub finger_width: f64,
    pub parts: Vec<Part>,
    pub resistors: Vec<Resistor>,
    pub capacitors: Vec<Capacitor>,
    pub load_farads: f64,
    pub load_ohms: f64,
    // body factors of the NMOS and PMOS class-AB loops
    pub body_factors: [f64; 2],
}

// Fixed choices of the topology
pub const L_INPUT: f64 = 2.0;
pub const L_SWITCH_MIRROR: f64 = 2.0;
pub const L_STARTUP: f64 = 2.0;
pub const INPUT_AREA_N: f64 = 135.0; // um2 of gate for the offset budget
pub const INPUT_AREA_P: f64 = 290.0;
pub const REFERENCE_FINGERS: u32 = 1;
pub const BOTTOM_FINGERS: u32 = 6;
pub const SWING_MARGIN: f64 = 0.15; // V from a rail at the swing rows
pub const STARTUP_OHMS: f64 = 3.0e6;
pub const DIVIDER_OHMS: f64 = 3.6e6;
pub const DIVIDER_RATIO: f64 = 0.47;
// Every resistor is drawn 0.69 um wide, the narrowest of the kit's fixed
// widths without the model's current-crowding term. Against 0.35 um it gives
// the poly CD less than half its share of each value and about 4.6 times the
// area per ohm for mismatch, which keeps the reference resistor rb, and so
// every bias current, closer to its sizing. It costs about twice the area of
// 0.35 um units.
pub const RESISTOR_WIDTH: f64 = 0.69;
// Each resistor is a whole number of units within 1% of its sized value.
// Units under 4 um would leave the two heads over 1.5% of a unit.
pub const RESISTOR_TOLERANCE: f64 = 0.01;
pub const SHORTEST_UNIT_UM: f64 = 4.0;
// Source drops at tt, where the thick-oxide devices' gds has flattened out
pub const DROP_TOP: f64 = 0.5;
pub const DROP_BOTTOM: f64 = 0.4;
// VGS sigma of each class-AB loop, with room under the 2 mV of the design file
pub const LOOP_SIGMA_AIM: f64 = 1.9e-3;
// largest share of the loop's sigma that an output device may take
pub const OUTPUT_SIGMA: f64 = 0.8e-3;
// the least Miller capacitor, so the loop at VDD - 0.3 V keeps some compensation
pub const MIN_MILLER_F: f64 = 0.2e-12;

impl Sizing {
    pub fn part(&self, name: &str) -> &Part {
        self.parts.iter().find(|p| p.name == name).unwrap_or_else(|| panic!("no part {name}"))
    }

    pub fn width(&self, name: &str) -> f64 {
        self.part(name).fingers as f64 * self.finger_width
    }

    pub fn resistor(&self, name: &str) -> &Resistor {
        self.resistors.iter().find(|r| r.name == name).unwrap_or_else(|| panic!("no resistor {name}"))
    }

    fn set_fingers(&mut self, names: &[&str], fingers: u32) {
        for p in self.parts.iter_mut().filter(|p| names.contains(&p.name)) {
            p.fingers = fingers;
        }
    }

    fn set_resistor(&mut self, name: &str, ohms: f64) {
        let r = self.resistors.iter_mut().find(|r| r.name == name).unwrap();
        *r = Resistor::single(r.name, r.role, r.nets, r.width, ohms);
    }

    // one unit length for the block, and each resistor's count of it
    fn draw_resistors(&mut self) -> Result<(), String> {
        let wanted: Vec<f64> = self.resistors.iter().map(|r| r.wanted).collect();
        let chosen = strings::choose(RESISTOR_WIDTH, &wanted, RESISTOR_TOLERANCE, SHORTEST_UNIT_UM)?;
        for (r, count) in self.resistors.iter_mut().zip(chosen.counts) {
            r.unit_length = chosen.length;
            r.units = count;
        }
        Ok(())
    }

    pub fn top_units(&self) -> u32 {
        self.knobs.top_units
    }
}

fn scaled(fingers: u32, scale: f64) -> u32 {
    ((fingers as f64 * scale).round() as u32).max(1)
}

fn even_fingers(width: f64, finger: f64) -> u32 {
    2 * ((width / finger / 2.0).round() as u32).max(1)
}

fn part(name: &'static str, role: &'static str, polarity: Polarity, nets: [&'static str; 4], length: f64, fingers: u32) -> Part {
    Part { name, role, polarity, nets, length, fingers }
}

// ----------------------------------------------------------------------------
// Mismatch of the class-AB loops
// ----------------------------------------------------------------------------

pub fn vth_coefficient(polarity: Polarity) -> f64 {
    polarity.vth_coefficient()
}

pub fn vgs_sigma(polarity: Polarity, width: f64, length: f64) -> f64 {
    vth_coefficient(polarity) / (width * length).sqrt()
}

// fingers that give one device a VGS sigma within the share of its loop
fn fingers_for_sigma(polarity: Polarity, length: f64, finger: f64, sigma: f64) -> u32 {
    let area = (vth_coefficient(polarity) / sigma).powi(2);
    ((area / length / finger).ceil() as u32).max(1)
}

// Sigma of each loop: two stack VGS against the class-AB and output VGS. The
// upper stack device and the class-AB device have their bodies on the rail and
// their sources on the device below, so the lower device's threshold error
// also moves the upper one's VGS through its body, by the body factor.
pub fn loop_sigmas(s: &Sizing) -> (f64, f64) {
    let sum = |names: [&str; 4], body: f64| {
        let sigma = |n: &str| {
            let p = s.part(n);
            vgs_sigma(p.polarity, s.width(n), p.length)
        };
        let lower = (1.0 + body).powi(2) * (sigma(names[0]).powi(2) + sigma(names[3]).powi(2));
        (lower + sigma(names[1]).powi(2) + sigma(names[2]).powi(2)).sqrt()
    };
    let [body_n, body_p] = s.body_factors;
    (sum(["msp1", "msp2", "mab1", "mop"], body_p), sum(["msn1", "msn2", "mab2", "mon"], body_n))
}

// gmb/gm of a loop device with its source one VGS above the rail
fn body_factor(tt: &Env, polarity: Polarity, length: f64, finger: f64) -> Result<f64, String> {
    let (vgs, _) = tt.at_current(polarity, length, finger, 0.5e-6, 1.0, 0.0)?;
    let (_, upper) = tt.at_current(polarity, length, finger, 0.5e-6, 1.0, vgs)?;
    Ok(upper.gmb / upper.gm)
}

// ----------------------------------------------------------------------------
// Devices of one candidate
// ----------------------------------------------------------------------------

fn parts(knobs: &Knobs, fingers: &Fingers) -> Vec<Part> {
    use Polarity::{N, P};
    let (ls, lc, lo) = (knobs.l_source, knobs.l_cascode, knobs.l_output);
    let tail = knobs.tail_units;
    let top = knobs.top_units;
    let f = fingers;
    vec![
        // Vgs/R reference and start-up
        part("mpb2", "reference", P, ["nbp", "nbp", "VDD", "VDD"], ls, REFERENCE_FINGERS),
        part("mpb1", "reference", P, ["nb1", "nbp", "VDD", "VDD"], ls, REFERENCE_FINGERS),
        part("mb1", "reference", N, ["nb1", "nr", "VSS", "VSS"], ls, 2 * REFERENCE_FINGERS),
        part("mb2", "reference", N, ["nbp", "nb1", "nr", "VSS"], ls, 2 * REFERENCE_FINGERS),
        part("ms3", "startup", N, ["ns", "nb1", "VSS", "VSS"], L_STARTUP, 4),
        part("ms1", "startup", N, ["nbp", "ns", "VSS", "VSS"], L_STARTUP, 1),
        // bias distribution
        part("mpn", "bias", P, ["nbn", "nbp", "VDD", "VDD"], ls, 1),
        part("mnr", "bias", N, ["nbn", "nbn", "VSS", "VSS"], ls, 1),
        part("mpcn", "bias", P, ["vcn", "nbp", "VDD", "VDD"], ls, 1),
        part("mncb", "cascode_bias", N, ["vcn", "vcn", "ncr", "VSS"], lc, f.bias_n),
        part("mncp", "bias", N, ["vcp", "nbn", "VSS", "VSS"], ls, 1),
        part("mpcb", "cascode_bias", P, ["vcp", "vcp", "pcr", "VDD"], lc, f.bias_p),
        // class-AB stacks and the sources that feed them
        part("mnsp", "stack_source", N, ["vabp", "nbn", "VSS", "VSS"], ls, knobs.stack_units),
        part("msp1", "stack", P, ["sp1", "sp1", "VDD", "VDD"], lo, f.stack_p),
        part("msp2", "stack", P, ["vabp", "vabp", "sp1", "VDD"], lo, f.stack_p),
        part("mpsn", "stack_source", P, ["vabn", "nbp", "VDD", "VDD"], ls, knobs.stack_units),
        part("msn1", "stack", N, ["sn1", "sn1", "VSS", "VSS"], lo, f.stack_n),
        part("msn2", "stack", N, ["vabn", "vabn", "sn1", "VSS"], lo, f.stack_n),
        // input stage and current switch
        part("mpt", "tail", P, ["ptail", "nbp", "VDD", "VDD"], ls, tail),
        part("mpip", "input_p", P, ["fn2", "INP", "ptail", "VDD"], L_INPUT, f.input_p),
        part("mpin", "input_p", P, ["fn1", "INN", "ptail", "VDD"], L_INPUT, f.input_p),
        part("msw", "switch", P, ["nsw", "vref", "ptail", "VDD"], L_INPUT, tail),
        part("mn6", "switch_mirror", N, ["nsw", "nsw", "VSS", "VSS"], L_SWITCH_MIRROR, 4),
        part("mn7", "switch_mirror", N, ["ntail", "nsw", "VSS", "VSS"], L_SWITCH_MIRROR, 4),
        part("mnip", "input_n", N, ["fp2", "INP", "ntail", "VSS"], L_INPUT, f.input_n),
        part("mnin", "input_n", N, ["fp1", "INN", "ntail", "VSS"], L_INPUT, f.input_n),
        // NMOS pair current given back at the folding nodes, through a
        // quarter-current diode to keep the mirror's own draw small
        part("mn8", "injection", N, ["ninj", "nsw", "VSS", "VSS"], L_SWITCH_MIRROR, 1),
        part("mpd", "injection", P, ["ninj", "ninj", "VDD", "VDD"], ls, tail / 4),
        part("mpi1", "injection", P, ["fp1", "ninj", "VDD", "VDD"], ls, tail / 2),
        part("mpi2", "injection", P, ["fp2", "ninj", "VDD", "VDD"], ls, tail / 2),
        // summing stage
        part("mp1", "source_top", P, ["fp1", "nbp", "VDD", "VDD"], ls, top),
        part("mp2", "source_top", P, ["fp2", "nbp", "VDD", "VDD"], ls, top),
        part("mpc1", "cascode_p", P, ["la", "vcp", "fp1", "VDD"], lc, f.cascode_p),
        part("mpc2", "cascode_p", P, ["na", "vcp", "fp2", "VDD"], lc, f.cascode_p),
        part("mnc1", "cascode_n", N, ["lb", "vcn", "fn1", "VSS"], lc, f.cascode_n),
        part("mnc2", "cascode_n", N, ["nb", "vcn", "fn2", "VSS"], lc, f.cascode_n),
        part("mn1", "mirror_bottom", N, ["fn1", "lb", "VSS", "VSS"], ls, BOTTOM_FINGERS),
        part("mn2", "mirror_bottom", N, ["fn2", "lb", "VSS", "VSS"], ls, BOTTOM_FINGERS),
        // floating current source and class-AB control
        part("mfp", "floating", P, ["lb", "vabp", "la", "VDD"], lo, f.floating_p),
        part("mfn", "floating", N, ["la", "vabn", "lb", "VSS"], lo, f.floating_n),
        part("mab1", "class_ab", P, ["nb", "vabp", "na", "VDD"], lo, f.class_ab_p),
        part("mab2", "class_ab", N, ["na", "vabn", "nb", "VSS"], lo, f.class_ab_n),
        // output stage
        part("mop", "output_p", P, ["OUT", "na", "VDD", "VDD"], lo, f.output_p),
        part("mon", "output_n", N, ["OUT", "nb", "VSS", "VSS"], lo, f.output_n),
    ]
}

struct Fingers {
    bias_n: u32,
    bias_p: u32,
    cascode_n: u32,
    cascode_p: u32,
    stack_n: u32,
    stack_p: u32,
    class_ab_n: u32,
    class_ab_p: u32,
    floating_n: u32,
    floating_p: u32,
    output_n: u32,
    output_p: u32,
    input_n: u32,
    input_p: u32,
}

// ----------------------------------------------------------------------------
// Network of a sizing at one point
// ----------------------------------------------------------------------------

// Where the load returns: mid-supply for the loop and PSRR benches, the
// output level for the supply bench, so it carries no load current there
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Load {
    Mid,
    Level,
}

pub struct Bench {
    pub network: Network,
    pub out: usize,
    pub inn: usize,
    pub vdd: usize,
}

// The follower closes through a short from OUT to INN, which the loop
// analysis leaves out to break the loop there.
pub const FEEDBACK: &str = "rfeedback";
const SHORT_OHMS: f64 = 1e-3;

pub fn bench(s: &Sizing, env: &Env, model: ResistorModel, level: f64, load: Load) -> Bench {
    let vdd = env.point.vdd;
    let mut n = Network::default();
    n.fix("VDD", vdd, 1.0);
    n.fix("VSS", 0.0, 0.0);
    n.fix("INP", level, 0.0);
    let mid = match load {
        Load::Mid => (vdd / 2.0, 0.5),
        Load::Level => (level, 0.0),
    };
    n.fix("mid", mid.0, mid.1);
    for p in &s.parts {
        n.mos(p.name, p.polarity, p.length, s.width(p.name), p.nets);
    }
    for r in &s.resistors {
        n.resistor(r.name, r.at(env, model), r.nets);
    }
    for c in &s.capacitors {
        n.capacitor(c.name, env.capacitance(c.side, c.side), c.nets);
    }
    n.resistor("rload", s.load_ohms, ["OUT", "mid"]);
    n.capacitor("cload", s.load_farads, ["OUT", "mid"]);
    n.resistor(FEEDBACK, SHORT_OHMS, ["OUT", "INN"]);
    let out = n.index("OUT").unwrap();
    let inn = n.index("INN").unwrap();
    let vdd = n.index("VDD").unwrap();
    Bench { network: n, out, inn, vdd }
}

// A first guess of every net from the design currents, walking in from the rails
pub fn guess(s: &Sizing, env: &Env, network: &Network, level: f64) -> Result<Vec<f64>, String> {
    let vdd = env.point.vdd;
    let u = s.knobs.unit_a;
    let top = s.top_units() as f64 * u;
    let vgs = |name: &str, current: f64, vsb: f64| -> Result<f64, String> {
        let p = s.part(name);
        env.vgs_for(p.polarity, p.length, s.width(name), current, 1.0, vsb)
    };
    let r = |name: &str| s.resistor(name).ohms();
    let i_ref = REFERENCE_FINGERS as f64 * u;
    let nr = i_ref * r("rb");
    let nb1 = nr.min(1.5);
    let pcr = vdd - u * r("rcp");
    let ncr = u * r("rcn");
    let sp1 = vdd - vgs("msp1", s.knobs.stack_units as f64 * u, 0.0)?;
    let sn1 = vgs("msn1", s.knobs.stack_units as f64 * u, 0.0)?;
    let iq = s.knobs.iq_aim;
    let na = vdd - vgs("mop", iq, 0.0)?;
    let nb = vgs("mon", iq, 0.0)?;
    let vcp = pcr - vgs("mpcb", u, 0.0)?;
    let vcn = ncr + vgs("mncb", u, 0.0)?;
    let fp = (vcp + vgs("mpc2", top, 0.0)?).min(vdd - 0.05);
    let fn_ = (vcn - vgs("mnc2", top, 0.0)?).max(0.05);
    let vref = DIVIDER_RATIO * vdd;
    let value = |name: &str| -> f64 {
        match name {
            "VDD" => vdd,
            "INP" | "INN" | "OUT" | "mid" => level,
            "nbp" => vdd - 1.0,
            "nb1" => nb1 + 1.0,
            "nr" => nr,
            "ns" => 0.05,
            "nbn" => 1.0,
            "vcn" => vcn,
            "ncr" => ncr,
            "vcp" => vcp,
            "pcr" => pcr,
            "vabp" => sp1 - 1.0,
            "sp1" => sp1,
            "vabn" => sn1 + 1.0,
            "sn1" => sn1,
            "ptail" => (level.min(vref) + 1.1).min(vdd - 0.2),
            "ntail" => (level - 1.1).max(0.1),
            "nsw" => if level > vref { 0.9 } else { 0.2 },
            "vref" => vref,
            "ninj" => vdd - 0.9,
            "fp1" | "fp2" => fp,
            "fn1" | "fn2" => fn_,
            "la" | "na" => na,
            "lb" | "nb" => nb,
            _ => 0.0,
        }
    };
    Ok(network.nets.iter().map(|n| value(&n.name)).collect())
}

// ----------------------------------------------------------------------------
// Figures at one point and level
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, Default)]
pub struct Loop {
    pub gain_db: f64,
    pub ugb_hz: f64,
    pub pm_deg: f64,
    pub gm_db: f64,
}

#[derive(Clone, Debug)]
pub struct Figures {
    pub gain_db: f64,
    pub ugb_hz: f64,
    pub pm_deg: f64,
    pub gm_db: f64,
    pub psrr_10k_db: f64,
    pub psrr_1m_db: f64,
    pub gm_in: f64,
    pub supply_a: f64,
    pub iq_a: f64,
    pub output_gm_id: f64,
}

pub struct Solved {
    pub voltages: Vec<f64>,
    pub points: Vec<Option<Oriented>>,
}

pub fn solve(b: &Bench, env: &Env, guess: &[f64]) -> Result<Solved, String> {
    let solution = b.network.solve_dc(env, guess).map_err(|e| format!("{}: {e}", env.point.label()))?;
    let points = b.network.operating_points(env, &solution.voltages)?;
    Ok(Solved { voltages: solution.voltages, points })
}

fn element_index(b: &Bench, name: &str) -> usize {
    b.network.elements.iter().position(|e| e.name == name).unwrap_or_else(|| panic!("no element {name}"))
}

// The follower with its loop broken at INN, which is driven
fn open_loop(b: &Bench, solved: &Solved) -> crate::sizing::network::Linear {
    let mut open = b.network.clone();
    let short = element_index(b, FEEDBACK);
    open.elements.remove(short);
    let mut points = solved.points.clone();
    points.remove(short);
    open.nets[b.inn].fixed = Some((solved.voltages[b.inn], 0.0));
    // In the closed loop OUT drives the input gates, so their capacitance
    // is put back on OUT as a load to ground.
    let mut linear = open.linearise(&points);
    let gates = linear.capacitance_at(b.inn);
    linear.add_capacitance(b.out, b.network.index("VSS").unwrap(), gates);
    linear
}

// Loop gain of the follower at each frequency
pub fn loop_curve(b: &Bench, solved: &Solved, frequencies: &[f64]) -> Result<Vec<Complex>, String> {
    let linear = open_loop(b, solved);
    let out = linear.slot(b.out).ok_or("OUT is not free")?;
    let inn = b.inn;
    frequencies
        .iter()
        .map(|f| {
            let x = linear.solve(*f, &|net| if net == inn { Complex::new(1.0, 0.0) } else { Complex::default() })?;
            Ok(-x[out])
        })
        .collect()
}

// Every 0 dB crossing gives a margin and the least of them is the phase
// margin. The sweep runs at ten points a decade, and each crossing is found
// again by bisection on log f.
pub fn loop_gain(b: &Bench, solved: &Solved) -> Result<Loop, String> {
    let linear = open_loop(b, solved);
    let out = linear.slot(b.out).ok_or("OUT is not free")?;
    let inn = b.inn;
    let at = |f: f64| -> Result<Complex, String> {
        let x = linear.solve(f, &|net| if net == inn { Complex::new(1.0, 0.0) } else { Complex::default() })?;
        Ok(-x[out])
    };
    let per_decade = 10.0;
    let frequencies: Vec<f64> = (0..=(9.0 * per_decade) as usize).map(|k| 10f64.powf(k as f64 / per_decade)).collect();
    let mut samples: Vec<(f64, f64, f64)> = Vec::with_capacity(frequencies.len());
    for &f in &frequencies {
        let t = at(f)?;
        let phase = unwrap(t.arg().to_degrees(), samples.last().map(|s| s.2));
        samples.push((f, 20.0 * t.abs().log10(), phase));
    }

    // bisection between two samples on a level of gain or phase
    let refine = |low: (f64, f64, f64), high: (f64, f64, f64), pick: &dyn Fn(&(f64, f64, f64)) -> f64, level: f64| -> Result<(f64, f64, f64), String> {
        let (mut a, mut b) = (low, high);
        for _ in 0..8 {
            let f = (a.0 * b.0).sqrt();
            let t = at(f)?;
            let middle = (f, 20.0 * t.abs().log10(), unwrap(t.arg().to_degrees(), Some(a.2)));
            if (pick(&a) >= level) == (pick(&middle) >= level) { a = middle } else { b = middle }
        }
        let t = (pick(&a) - level) / (pick(&a) - pick(&b));
        Ok((a.0 * (b.0 / a.0).powf(t), a.1 + t * (b.1 - a.1), a.2 + t * (b.2 - a.2)))
    };

    let gain_db = 20.0 * at(10.0)?.abs().log10();
    let mut result = Loop { gain_db, ugb_hz: 0.0, pm_deg: f64::MAX, gm_db: 100.0 };
    let mut crossings = 0;
    for k in 1..samples.len() {
        if (samples[k - 1].1 >= 0.0) != (samples[k].1 >= 0.0) {
            let c = refine(samples[k - 1], samples[k], &|s| s.1, 0.0)?;
            if crossings == 0 {
                result.ugb_hz = c.0;
            }
            result.pm_deg = result.pm_deg.min(180.0 + c.2);
            crossings += 1;
        }
    }
    for k in 1..samples.len() {
        if samples[k - 1].2 > -180.0 && samples[k].2 <= -180.0 {
            let c = refine(samples[k - 1], samples[k], &|s| s.2, -180.0)?;
            result.gm_db = -c.1;
            break;
        }
    }
    if crossings == 0 {
        return Err("the loop gain never crosses 0 dB".into());
    }
    Ok(result)
}

// phase in degrees, moved by whole turns to lie within half a turn of the last
fn unwrap(phase: f64, last: Option<f64>) -> f64 {
    let mut phase = phase;
    if let Some(last) = last {
        while phase - last > 180.0 {
            phase -= 360.0;
        }
        while phase - last < -180.0 {
            phase += 360.0;
        }
    }
    phase
}

// loop gain at 10 Hz only
pub fn low_frequency_gain(b: &Bench, solved: &Solved) -> Result<f64, String> {
    Ok(20.0 * loop_curve(b, solved, &[10.0])?[0].abs().log10())
}

// Closed-loop ripple from VDD to OUT at one frequency, in dB of rejection
pub fn rejection(b: &Bench, solved: &Solved, frequency: f64) -> Result<f64, String> {
    let linear = b.network.linearise(&solved.points);
    let ripple: Vec<f64> = b.network.nets.iter().map(|n| n.fixed.map(|(_, r)| r).unwrap_or(0.0)).collect();
    let x = linear.solve(frequency, &|net| Complex::new(ripple[net], 0.0))?;
    let out = linear.slot(b.out).ok_or("OUT is not free")?;
    Ok(-20.0 * x[out].abs().log10())
}

fn drain_current(b: &Bench, solved: &Solved, name: &str) -> f64 {
    solved.points[element_index(b, name)].as_ref().map(|p| p.op.id).unwrap_or(0.0)
}

fn device(b: &Bench, solved: &Solved, name: &str) -> Oriented {
    solved.points[element_index(b, name)].clone().unwrap()
}

pub struct State {
    mid: Vec<Vec<f64>>,
    level: Vec<Vec<f64>>,
}

impl State {
    pub fn new() -> State {
        State { mid: Vec::new(), level: Vec::new() }
    }
}

impl Default for State {
    fn default() -> Self {
        State::new()
    }
}

pub fn levels(vdd: f64) -> [f64; 3] {
    [0.3, vdd / 2.0, vdd - 0.3]
}

// A solution at a neighbouring point, moved with the supply, seeds the next one.
fn seed(previous: Option<&Vec<f64>>, network: &Network, fallback: Vec<f64>) -> Vec<f64> {
    match previous {
        Some(v) if v.len() == network.nets.len() => {
            let mut next = v.clone();
            for (value, net) in next.iter_mut().zip(&network.nets) {
                if let Some((dc, _)) = net.fixed {
                    *value = dc;
                }
            }
            next
        }
        _ => fallback,
    }
}

fn solve_seeded(s: &Sizing, env: &Env, b: &Bench, level: f64, previous: Option<&Vec<f64>>) -> Result<Solved, String> {
    let fresh = guess(s, env, &b.network, level)?;
    let start = seed(previous, &b.network, fresh.clone());
    solve(b, env, &start).or_else(|_| solve(b, env, &fresh))
}

// Loop gain, input gm and rejection at 10 kHz at one level, load returned to mid-supply
pub fn loop_at(s: &Sizing, env: &Env, model: ResistorModel, level_index: usize, state: &mut State) -> Result<(Loop, f64, f64), String> {
    let level = levels(env.point.vdd)[level_index];
    let at = |e: String| format!("{}, output {level:.2} V: {e}", env.point.label());
    let loaded = bench(s, env, model, level, Load::Mid);
    let solved = solve_seeded(s, env, &loaded, level, state.mid.get(level_index)).map_err(at)?;
    let l = loop_gain(&loaded, &solved).map_err(at)?;
    let psrr = rejection(&loaded, &solved, 10e3).map_err(at)?;
    let gm_in = device(&loaded, &solved, "mpip").op.gm + device(&loaded, &solved, "mnip").op.gm;
    store(&mut state.mid, level_index, solved.voltages);
    Ok((l, gm_in, psrr))
}

pub fn figures(s: &Sizing, env: &Env, model: ResistorModel, level_index: usize, state: &mut State) -> Result<Figures, String> {
    let level = levels(env.point.vdd)[level_index];
    let at = |e: String| format!("{}, output {level:.2} V: {e}", env.point.label());

    let loaded = bench(s, env, model, level, Load::Mid);
    let solved = solve_seeded(s, env, &loaded, level, state.mid.get(level_index)).map_err(at)?;
    let l = loop_gain(&loaded, &solved).map_err(at)?;
    let psrr_10k_db = rejection(&loaded, &solved, 10e3).map_err(at)?;
    let psrr_1m_db = rejection(&loaded, &solved, 1e6).map_err(at)?;
    let gm_in = device(&loaded, &solved, "mpip").op.gm + device(&loaded, &solved, "mnip").op.gm;
    store(&mut state.mid, level_index, solved.voltages);

    let unloaded = bench(s, env, model, level, Load::Level);
    let quiet = solve_seeded(s, env, &unloaded, level, state.level.get(level_index)).map_err(at)?;
    let supply_a = unloaded.network.source_current(env, &quiet.voltages, unloaded.vdd)?;
    let output = device(&unloaded, &quiet, "mop");
    let iq_a = drain_current(&unloaded, &quiet, "mop").min(drain_current(&unloaded, &quiet, "mon"));
    store(&mut state.level, level_index, quiet.voltages);

    Ok(Figures {
        gain_db: l.gain_db,
        ugb_hz: l.ugb_hz,
        pm_deg: l.pm_deg,
        gm_db: l.gm_db,
        psrr_10k_db,
        psrr_1m_db,
        gm_in,
        supply_a,
        iq_a,
        output_gm_id: output.op.gm / output.op.id,
    })
}

fn store(slots: &mut Vec<Vec<f64>>, index: usize, value: Vec<f64>) {
    while slots.len() <= index {
        slots.push(Vec::new());
    }
    slots[index] = value;
}

// Loop gain at 10 Hz with the output at the swing rows' edges, load to mid-supply
pub fn swing_gains(s: &Sizing, env: &Env, model: ResistorModel, state: &mut State) -> Result<(f64, f64), String> {
    let vdd = env.point.vdd;
    let mut gains = [0.0; 2];
    for (slot, (level, seed_index)) in [(SWING_MARGIN, 0), (vdd - SWING_MARGIN, 2)].into_iter().enumerate() {
        let b = bench(s, env, model, level, Load::Mid);
        let solved = solve_seeded(s, env, &b, level, state.mid.get(seed_index)).map_err(|e| format!("{}, output {level:.2} V: {e}", env.point.label()))?;
        gains[slot] = low_frequency_gain(&b, &solved)?;
    }
    Ok((gains[0], gains[1]))
}

// output quiescent current at VDD/2, load returned to the level
pub fn quiescent(s: &Sizing, env: &Env, guess_from: Option<&Vec<f64>>) -> Result<(f64, Vec<f64>), String> {
    let level = env.point.vdd / 2.0;
    let b = bench(s, env, ResistorModel::Flat, level, Load::Level);
    let solved = solve_seeded(s, env, &b, level, guess_from)?;
    Ok((drain_current(&b, &solved, "mop"), solved.voltages))
}

// ----------------------------------------------------------------------------
// Sizing of one candidate
// ----------------------------------------------------------------------------

// Least input gm, UGB and rejection at 10 kHz over the slowest points of the
// search, which set the Miller capacitors
pub struct Slow {
    pub gm: f64,
    pub ugb_hz: f64,
    pub psrr_db: f64,
}

pub trait Slowest {
    fn least(&self, s: &Sizing) -> Result<Slow, String>;
}

pub struct Aims {
    pub ugb_hz: f64,
    pub psrr_db: f64,
}

pub fn build(knobs: &Knobs, design: &Design, tt: &Env, slowest: &dyn Slowest, aims: &Aims) -> Result<Sizing, String> {
    use Polarity::{N, P};
    let fw = design.finger_width_um;
    let u = knobs.unit_a;
    let (lc, lo) = (knobs.l_cascode, knobs.l_output);
    let top_current = knobs.top_units as f64 * u;

    // cascodes at a moderate gm/ID, their bias diodes at the same density
    let per_finger = |polarity: Polarity| -> Result<f64, String> {
        let mut best = (f64::MAX, 0.0);
        for vgs in (20..140).map(|k| k as f64 * 0.025) {
            let s = tt.small(polarity, lc, fw, vgs, 0.6, 0.3).map_err(|e| e.to_string())?;
            if s.id > 0.0 && (s.gm / s.id - knobs.cascode_gm_id).abs() < best.0 {
                best = ((s.gm / s.id - knobs.cascode_gm_id).abs(), s.id);
            }
        }
        Ok(best.1)
    };
    let cascode_p = ((top_current / per_finger(P)?).ceil() as u32).max(1);
    let cascode_n = ((top_current / per_finger(N)?).ceil() as u32).max(1);

    // output devices in moderate inversion at the swing current with 0.15 V across
    let swing_current = (3.6 / 2.0 - SWING_MARGIN) / (design.load.resistance_kohm * 1e3);
    let out_fingers = |polarity: Polarity| -> Result<u32, String> {
        for fingers in 1..2000u32 {
            let width = fingers as f64 * fw;
            if let Ok((_, s)) = tt.at_current(polarity, lo, width, swing_current, SWING_MARGIN, 0.0) {
                if s.vdsat <= SWING_MARGIN && s.gm / s.id >= 8.0 {
                    return Ok(fingers);
                }
            }
        }
        Err(format!("no {polarity:?} output device at L = {lo} um reaches {:.0} uA at {SWING_MARGIN} V", swing_current * 1e6))
    };

    // The output device takes what its drive needs and the other three loop
    // devices share what is left of the loop's sigma evenly.
    let output_n = scaled(out_fingers(N)?, knobs.output_scale).max(fingers_for_sigma(N, lo, fw, OUTPUT_SIGMA));
    let output_p = scaled(out_fingers(P)?, knobs.output_scale).max(fingers_for_sigma(P, lo, fw, OUTPUT_SIGMA));
    // The lower stack device counts with the body factor, the other two once.
    // The class-AB device loads an output gate, so it may take a larger share
    // of the sigma than the stacks, which sit on bias nodes.
    let body_factors = [body_factor(tt, N, lo, fw)?, body_factor(tt, P, lo, fw)?];
    let ratio = knobs.class_ab_share;
    let share = |polarity: Polarity, fingers: u32, body: f64| {
        let weight = (1.0 + body).powi(2);
        let output = vgs_sigma(polarity, fingers as f64 * fw, lo);
        ((LOOP_SIGMA_AIM.powi(2) - weight * output.powi(2)).max(0.0) / (weight + 1.0 + ratio * ratio)).sqrt()
    };
    let (sigma_n, sigma_p) = (share(N, output_n, body_factors[0]), share(P, output_p, body_factors[1]));
    let class_ab_p = fingers_for_sigma(P, lo, fw, ratio * sigma_p);
    let class_ab_n = fingers_for_sigma(N, lo, fw, ratio * sigma_n);
    let fingers = Fingers {
        bias_n: ((cascode_n as f64 * u / top_current).round() as u32).max(1),
        bias_p: ((cascode_p as f64 * u / top_current).round() as u32).max(1),
        cascode_n,
        cascode_p,
        stack_n: fingers_for_sigma(N, lo, fw, sigma_n),
        stack_p: fingers_for_sigma(P, lo, fw, sigma_p),
        class_ab_n,
        class_ab_p,
        // the floating current source is outside the loops, so it may be narrower
        floating_n: scaled(class_ab_n, knobs.floating_scale),
        floating_p: scaled(class_ab_p, knobs.floating_scale),
        output_n,
        output_p,
        input_n: even_fingers(INPUT_AREA_N / L_INPUT, fw),
        input_p: even_fingers(INPUT_AREA_P / L_INPUT, fw),
    };

    let mut sizing = Sizing {
        knobs: knobs.clone(),
        finger_width: fw,
        parts: parts(knobs, &fingers),
        resistors: Vec::new(),
        capacitors: Vec::new(),
        load_farads: design.load.capacitance_pf * 1e-12,
        load_ohms: design.load.resistance_kohm * 1e3,
        body_factors,
    };

    // reference resistor: VGS of mb1 over the reference current, at tt
    let i_ref = REFERENCE_FINGERS as f64 * u;
    let vgs_ref = tt.vgs_for(N, knobs.l_source, sizing.width("mb1"), i_ref, 1.6, 0.0)?;
    let (_, source) = tt.at_current(P, knobs.l_source, fw, u, 0.5, 0.0)?;
    let r_cascode = (source.vdsat + 0.1) / u;
    let res = |name, role, nets, ohms: f64| Resistor::single(name, role, nets, RESISTOR_WIDTH, ohms);
    sizing.resistors = vec![
        res("rb", "reference", ["nr", "VSS"], vgs_ref / i_ref),
        res("rsu", "startup", ["VDD", "ns"], STARTUP_OHMS),
        res("rcn", "cascode_bias", ["ncr", "VSS"], r_cascode),
        res("rcp", "cascode_bias", ["VDD", "pcr"], r_cascode),
        res("rv1", "switch_reference", ["VDD", "vref"], DIVIDER_OHMS * (1.0 - DIVIDER_RATIO)),
        res("rv2", "switch_reference", ["vref", "VSS"], DIVIDER_OHMS * DIVIDER_RATIO),
    ];
    sizing.capacitors = miller(1.0e-12, 1.0e-12);

    // cascode bias resistors trimmed so the sources sit at their drops at tt
    let mut last: Option<Vec<f64>> = None;
    for _ in 0..4 {
        let b = bench(&sizing, tt, ResistorModel::Flat, tt.point.vdd / 2.0, Load::Level);
        let solved = solve_seeded(&sizing, tt, &b, tt.point.vdd / 2.0, last.as_ref())?;
        let v = |net: &str| solved.voltages[b.network.index(net).unwrap()];
        let top_drop = tt.point.vdd - v("fp2");
        let bottom_drop = v("fn2");
        let rcp = sizing.resistor("rcp").wanted + (DROP_TOP - top_drop) / u;
        let rcn = sizing.resistor("rcn").wanted + (DROP_BOTTOM - bottom_drop) / u;
        sizing.set_resistor("rcp", rcp.max(10e3));
        sizing.set_resistor("rcn", rcn.max(10e3));
        last = Some(solved.voltages);
    }

    // every later step sees the resistors as drawn
    sizing.draw_resistors()?;

    // Stack devices widened from the mismatch floor until the output
    // quiescent current at tt falls to the aim; wider stacks give less.
    let floor = (fingers.stack_n, fingers.stack_p);
    let iq_at = |sizing: &mut Sizing, extra: u32, last: &Option<Vec<f64>>| -> Result<(f64, Vec<f64>), String> {
        sizing.set_fingers(&["msn1", "msn2"], floor.0 + extra * floor.0 / floor.1.max(1));
        sizing.set_fingers(&["msp1", "msp2"], floor.1 + extra);
        quiescent(sizing, tt, last.as_ref())
    };
    let (iq_floor, v) = iq_at(&mut sizing, 0, &last)?;
    last = Some(v);
    if iq_floor > knobs.iq_aim {
        let (mut low, mut high) = (0u32, 1u32);
        loop {
            let (iq, v) = iq_at(&mut sizing, high, &last)?;
            last = Some(v);
            if iq <= knobs.iq_aim || high > 4000 {
                break;
            }
            low = high;
            high *= 2;
        }
        while high - low > 1 {
            let middle = (low + high) / 2;
            let (iq, v) = iq_at(&mut sizing, middle, &last)?;
            last = Some(v);
            if iq > knobs.iq_aim { low = middle } else { high = middle }
        }
        iq_at(&mut sizing, high, &last)?;
    }

    // PMOS-side capacitor from the PSRR aim at the slowest gm, the rest of
    // the compensation on the NMOS side until the slowest crossing sits on the floor
    // Rejection falls as the PMOS-side capacitor and the device coupling beside
    // it grow, so the coupling is read back from each pass and the capacitor
    // set to leave room for it.
    let slow = slowest.least(&sizing)?;
    let coupling_for = |gm: f64, psrr_db: f64| gm / (2.0 * PI * 10e3 * 10f64.powf(psrr_db / 20.0));
    let mut c_p = coupling_for(slow.gm, aims.psrr_db).max(MIN_MILLER_F);
    let mut c_total = (slow.gm / (2.0 * PI * aims.ugb_hz)).max(c_p + MIN_MILLER_F);
    for pass in 0..5 {
        sizing.capacitors = miller(c_p, (c_total - c_p).max(MIN_MILLER_F));
        if pass == 4 {
            break;
        }
        let slow = slowest.least(&sizing)?;
        c_total *= 0.995 * slow.ugb_hz / aims.ugb_hz;
        let other = coupling_for(slow.gm, slow.psrr_db) - sizing.capacitors[0].farads;
        c_p = (coupling_for(slow.gm, aims.psrr_db) - other).max(MIN_MILLER_F);
    }
    Ok(sizing)
}

// square MIM plates on a 0.01 um side grid
fn plate(farads: f64) -> (f64, f64) {
    let side = ((farads / MIM_F_PER_UM2).sqrt() * 100.0).floor() / 100.0;
    (side, MIM_F_PER_UM2 * side * side)
}

pub fn miller(pmos_side: f64, nmos_side: f64) -> Vec<Capacitor> {
    let (side_p, farads_p) = plate(pmos_side);
    let (side_n, farads_n) = plate(nmos_side);
    vec![
        Capacitor { name: "ccp", role: "miller_p", nets: ["fp2", "OUT"], side: side_p, farads: farads_p },
        Capacitor { name: "ccn", role: "miller_n", nets: ["fn2", "OUT"], side: side_n, farads: farads_n },
    ]
}

// ----------------------------------------------------------------------------
// Common-mode window of the input stage
// ----------------------------------------------------------------------------

// Common-mode range where both pairs can conduct, and the switch point
pub fn window(s: &Sizing, env: &Env) -> Result<(f64, f64, f64), String> {
    use Polarity::{N, P};
    let vdd = env.point.vdd;
    let tail = s.knobs.tail_units as f64 * s.knobs.unit_a;
    let quarter = tail / 4.0;
    let vref = DIVIDER_RATIO * vdd;
    let (_, sink) = env.at_current(N, L_SWITCH_MIRROR, s.width("mn7"), tail / 2.0, 0.3, 0.0)?;
    let ntail = sink.vdsat.max(0.1);
    let low = ntail + env.vgs_for(N, L_INPUT, s.width("mnip"), quarter, 1.0, ntail)?;
    let (_, source) = env.at_current(P, s.knobs.l_source, s.width("mpt"), tail, 0.3, 0.0)?;
    let ptail = vdd - source.vdsat.max(0.1);
    let high = ptail - env.vgs_for(P, L_INPUT, s.width("mpip"), quarter, 1.0, vdd - ptail)?;
    Ok((low, vref, high))
}

// ----------------------------------------------------------------------------
// Views of a sizing
// ----------------------------------------------------------------------------

pub fn number(x: f64) -> String {
    let text = format!("{x:.4}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

// diffusion between gates in the array compiler, um
pub const DIFFUSION_UM: f64 = 0.4;
// Neighbouring fingers share each diffusion strip, so a finger's drain and
// source each own half a strip.
pub const DIFFUSION_SHARE: f64 = 0.5;

pub fn netlist(s: &Sizing) -> String {
    let mut text = String::new();
    writeln!(text, "* dac_buffer: written by kudzu-sizer from the sizing database").unwrap();
    writeln!(text, ".subckt dac_buffer {}", PORTS.join(" ")).unwrap();
    // Each finger gets the junctions of its share of the array's diffusion, so
    // no drain or source node floats free of its well or substrate. The kit
    // scales mismatch by its own mult, which m does not set.
    let area = s.finger_width * DIFFUSION_UM * DIFFUSION_SHARE;
    let perimeter = 2.0 * (s.finger_width + DIFFUSION_UM) * DIFFUSION_SHARE;
    for p in &s.parts {
        let [d, g, src, b] = p.nets;
        writeln!(
            text,
            "X{} {d} {g} {src} {b} {} W={} L={} m={} mult={} ad={} as={} pd={} ps={}",
            p.name,
            p.polarity.model(),
            number(s.finger_width),
            number(p.length),
            p.fingers,
            p.fingers,
            number(area),
            number(area),
            number(perimeter),
            number(perimeter)
        )
        .unwrap();
    }
    // One body of each string's drawn value: 184 unit instances made the
    // benches ten times slower and drove some operating points to false roots.
    for r in &s.resistors {
        let length = strings::equivalent_length(r.width, r.unit_length, r.units);
        writeln!(text, "* {}: {} units of {} by {} um, as one body of their value", r.name, r.units, number(r.width), number(r.unit_length)).unwrap();
        writeln!(text, "X{} {} {} VSS {RESISTOR_MODEL} W={} L={}", r.name, r.nets[0], r.nets[1], number(r.width), number(length)).unwrap();
    }
    for c in &s.capacitors {
        writeln!(text, "X{} {} {} {CAPACITOR_MODEL} W={} L={}", c.name, c.nets[0], c.nets[1], number(c.side), number(c.side)).unwrap();
    }
    writeln!(text, ".ends dac_buffer").unwrap();
    text
}

// Tiles the compiler draws, by kind: a pair is ABBA over BAAB, a ratio group
// one common-centroid array of one polarity and length, miller the two
// plates, and bias one loose array for each model and length. The cascode
// bias diodes sit with the cascodes they bias. In a loose array the first
// single finger takes the centre, so the bias list starts with the two
// reference diodes.
pub const TILES: &[(&str, &str, &[&str])] = &[
    ("nmos_pair", "pair", &["mnip", "mnin"]),
    ("pmos_pair", "pair", &["mpip", "mpin"]),
    ("pmos_sources", "ratio", &["mp1", "mp2", "mpi1", "mpi2", "mpd"]),
    ("nmos_sources", "ratio", &["mn1", "mn2"]),
    ("pmos_cascodes", "ratio", &["mpc1", "mpc2", "mpcb"]),
    ("nmos_cascodes", "ratio", &["mnc1", "mnc2", "mncb"]),
    ("output_pmos", "ratio", &["mop", "msp1", "msp2", "mab1", "mfp"]),
    ("output_nmos", "ratio", &["mon", "msn1", "msn2", "mab2", "mfn"]),
    ("resistors", "resistors", &["rb", "rcn", "rcp", "rsu", "rv1", "rv2"]),
    ("miller", "miller", &["ccp", "ccn"]),
    (
        "bias",
        "bias",
        &["mpb2", "mnr", "mpb1", "mpn", "mpcn", "mpsn", "mpt", "msw", "mncp", "mnsp", "mn6", "mn7", "mn8", "mb1", "mb2", "ms3", "ms1"],
    ),
];

fn quoted(items: &[&str]) -> String {
    items.iter().map(|i| format!("\"{i}\"")).collect::<Vec<_>>().join(", ")
}

pub fn sizes_toml(s: &Sizing) -> String {
    let mut text = String::new();
    writeln!(text, "# Sizing database of dac_buffer, written by `kudzu-sizer size`").unwrap();
    writeln!(text, "finger_width_um = {}\n", number(s.finger_width)).unwrap();
    for p in &s.parts {
        let model = p.polarity.short_name();
        writeln!(text, "[[device]]\nname    = \"{}\"\nrole    = \"{}\"\nmodel   = \"{model}\"", p.name, p.role).unwrap();
        writeln!(text, "w_um    = {}\nl_um    = {}\nfingers = {}", number(p.fingers as f64 * s.finger_width), number(p.length), p.fingers).unwrap();
        writeln!(text, "nets    = [{}]\n", quoted(&p.nets)).unwrap();
    }
    for r in &s.resistors {
        writeln!(text, "[[resistor]]\nname      = \"{}\"\nrole      = \"{}\"\nmodel     = \"res_xhigh_po\"", r.name, r.role).unwrap();
        writeln!(text, "nets      = [\"{}\", \"{}\"]\nw_um      = {}\nunit_l_um = {}", r.nets[0], r.nets[1], number(r.width), number(r.unit_length)).unwrap();
        writeln!(text, "units     = {}\nvalue     = {:.1}\nwanted    = {:.1}\n", r.units, r.ohms(), r.wanted).unwrap();
    }
    for c in &s.capacitors {
        writeln!(text, "[[capacitor]]\nname  = \"{}\"\nrole  = \"{}\"\nmodel = \"{CAPACITOR_SHORT_NAME}\"", c.name, c.role).unwrap();
        writeln!(text, "nets  = [\"{}\", \"{}\"]", c.nets[0], c.nets[1]).unwrap();
        writeln!(text, "w_um  = {}\nl_um  = {}\nvalue = {:.4e}\n", number(c.side), number(c.side), c.farads).unwrap();
    }
    for (name, kind, devices) in TILES {
        writeln!(text, "[[tile]]\nname    = \"{name}\"\nkind    = \"{kind}\"\ndevices = [{}]\n", quoted(devices)).unwrap();
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn even_rounding_for_pairs() {
        assert_eq!(even_fingers(67.5, 6.0), 12);
        assert_eq!(even_fingers(145.0, 6.0), 24);
        assert_eq!(even_fingers(1.0, 6.0), 2);
    }

    #[test]
    fn mismatch_area_meets_the_pelgrom_formula() {
        // 12 mV um over 0.9 mV is 177.8 um2, 30 fingers of 6 um at L = 1 um
        assert_eq!(fingers_for_sigma(Polarity::P, 1.0, 6.0, 0.9e-3), 30);
        assert_eq!(fingers_for_sigma(Polarity::N, 2.0, 6.0, 0.9e-3), 7);
        let sigma = vgs_sigma(Polarity::N, 100.0, 1.0);
        assert!((sigma - 0.82e-3).abs() < 1e-9, "{sigma}");
    }

    fn sample() -> Sizing {
        let knobs = Knobs {
            unit_a: 1.5e-6,
            tail_units: 8,
            top_units: 8,
            stack_units: 9,
            l_source: 2.0,
            l_cascode: 0.8,
            l_output: 1.0,
            output_scale: 1.0,
            floating_scale: 0.25,
            class_ab_share: 1.0,
            cascode_gm_id: 13.0,
            iq_aim: 70e-6,
        };
        let fingers = Fingers {
            bias_n: 1,
            bias_p: 1,
            cascode_n: 2,
            cascode_p: 4,
            stack_n: 16,
            stack_p: 28,
            class_ab_n: 16,
            class_ab_p: 28,
            floating_n: 4,
            floating_p: 7,
            output_n: 18,
            output_p: 66,
            input_n: 12,
            input_p: 24,
        };
        Sizing {
            parts: parts(&knobs, &fingers),
            knobs,
            finger_width: 6.0,
            resistors: [("rb", ["nr", "VSS"], 13), ("rcn", ["ncr", "VSS"], 7), ("rcp", ["VDD", "pcr"], 8), ("rsu", ["VDD", "ns"], 71), ("rv1", ["VDD", "vref"], 45), ("rv2", ["vref", "VSS"], 40)]
                .into_iter()
                .map(|(name, nets, units)| Resistor { name, role: "bias", nets, width: 0.69, unit_length: 13.345, units, wanted: units as f64 * 4.2e4 })
                .collect(),
            capacitors: miller(0.37e-12, 2.4e-12),
            load_farads: 20e-12,
            load_ohms: 10e3,
            body_factors: [0.2, 0.2],
        }
    }

    // each tile one polarity and one length, every device in one tile at most
    #[test]
    fn tiles_hold_devices_that_can_share_an_array() {
        let s = sample();
        let mut seen = Vec::new();
        for (name, kind, devices) in TILES.iter().filter(|(_, kind, _)| !["miller", "bias", "resistors"].contains(kind)) {
            let first = s.part(devices[0]);
            for device in devices.iter() {
                let p = s.part(device);
                assert_eq!((p.polarity, p.length), (first.polarity, first.length), "{name} ({kind}): {device}");
                assert_eq!(p.nets[3], p.polarity.rail(), "{name}: {device}");
                assert!(!seen.contains(device), "{device} in two tiles");
                seen.push(*device);
            }
        }
    }

    #[test]
    fn sizing_database_reads_back_as_tiles() {
        let path = std::env::temp_dir().join(format!("kudzu_sizes_{}.toml", std::process::id()));
        std::fs::write(&path, sizes_toml(&sample())).unwrap();
        let tiles = crate::sizing::design::load_tiles(&path);
        std::fs::remove_file(&path).unwrap();
        let tiles = tiles.unwrap();
        assert_eq!(tiles.len(), TILES.len());
        let arrays = tiles.iter().filter_map(|t| match t {
            crate::sizing::design::Tile::Array(array) => Some(array),
            _ => None,
        });
        let mfp = arrays.flat_map(|t| &t.devices).find(|d| d.name == "mfp").unwrap();
        assert_eq!(mfp.nets, ["lb", "vabp", "la", "VDD"].map(String::from));
        assert_eq!(mfp.fingers, 7);
    }

    #[test]
    fn plates_round_down_on_the_grid() {
        let (side, farads) = plate(0.5e-12);
        assert_eq!(side, 15.81);
        assert!(farads <= 0.5e-12 && farads > 0.499e-12);
    }
}
