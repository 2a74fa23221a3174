// ----------------------------------------------------------------------------
// buffer.rs        class-AB rail-to-rail buffer: topology and sizing
// ----------------------------------------------------------------------------

use std::f64::consts::PI;
use std::fmt::Write;

use crate::design::{Design, Polarity};
use crate::model::{resistor_length, Env, Point};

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

#[derive(Clone, Debug)]
pub struct Resistor {
    pub name: &'static str,
    pub role: &'static str,
    pub nets: [&'static str; 2],
    pub width: f64,
    pub length: f64,
    pub ohms: f64,
}

// Junction clamps on the nodes between each Miller capacitor and its
// nulling resistor. Those nodes have no other DC path, and ngspice's operating
// point ran the kit's res_xhigh_po body formula to 1e9 V there.
#[derive(Clone, Debug)]
pub struct Diode {
    pub name: &'static str,
    pub model: &'static str,
    // anode, cathode
    pub nets: [&'static str; 2],
    pub area: f64,
    pub perimeter: f64,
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
    pub stack_fingers: u32,
    pub l_source: f64,
    pub l_cascode: f64,
}

#[derive(Clone, Debug)]
pub struct Sizing {
    pub knobs: Knobs,
    pub finger_width: f64,
    pub parts: Vec<Part>,
    pub resistors: Vec<Resistor>,
    pub capacitors: Vec<Capacitor>,
    pub diodes: Vec<Diode>,
    pub load_farads: f64,
    pub load_ohms: f64,
}

// Fixed choices of the topology
pub const L_INPUT: f64 = 2.0;
pub const L_OUTPUT: f64 = 0.5;
pub const L_SWITCH_MIRROR: f64 = 2.0;
pub const INPUT_AREA_N: f64 = 135.0; // um2 of gate for the offset budget
pub const INPUT_AREA_P: f64 = 290.0;
pub const AB_FINGERS: u32 = 2;
pub const REFERENCE_FINGERS: u32 = 2;
pub const BOTTOM_FINGERS: u32 = 6;
pub const SWING_MARGIN: f64 = 0.15; // V from a rail at the swing rows
pub const STARTUP_OHMS: f64 = 1.0e6;
pub const DIVIDER_OHMS: f64 = 1.2e6;
pub const CASCODE_GM_ID: f64 = 13.0;
// Nulling resistors at this many times 1/gm of both output devices put the
// Miller zero in the left half plane, below the output pole at fast corners.
pub const NULLING_GM_RATIO: f64 = 8.0;
// diffusion between gates in the array compiler, um
pub const DIFFUSION_UM: f64 = 0.4;
pub const CLAMP_SIDE: f64 = 0.5;
pub const CLAMPS: [(&str, &str, [&str; 2]); 4] = [
    ("dn1", "diode_pw2nd_05v5", ["VSS", "zc1"]),
    ("dp1", "diode_pd2nw_05v5", ["zc1", "VDD"]),
    ("dn2", "diode_pw2nd_05v5", ["VSS", "zc2"]),
    ("dp2", "diode_pd2nw_05v5", ["zc2", "VDD"]),
];
// Source drops at tt, where the thick-oxide devices' gds has flattened out
pub const DROP_TOP: f64 = 0.5;
pub const DROP_BOTTOM: f64 = 0.4;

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

    pub fn top_units(&self) -> u32 {
        self.knobs.tail_units / 2
    }
}

fn even_fingers(width: f64, finger: f64) -> u32 {
    2 * ((width / finger / 2.0).round() as u32).max(1)
}

fn part(name: &'static str, role: &'static str, polarity: Polarity, nets: [&'static str; 4], length: f64, fingers: u32) -> Part {
    Part { name, role, polarity, nets, length, fingers }
}

// ----------------------------------------------------------------------------
// Sizing of one candidate
// ----------------------------------------------------------------------------

// The slowest points of the search, which set the Miller capacitors
pub trait Slowest {
    fn gm(&self, s: &Sizing) -> Result<f64, String>;
    fn ugb(&self, s: &Sizing) -> Result<f64, String>;
}

pub fn build(knobs: &Knobs, design: &Design, tt: &Env, slowest: &dyn Slowest, ugb_floor: f64) -> Result<Sizing, String> {
    use Polarity::{N, P};
    let fw = design.finger_width_um;
    let u = knobs.unit_a;
    let (ls, lc) = (knobs.l_source, knobs.l_cascode);
    let top_current = (knobs.tail_units / 2) as f64 * u;

    // cascodes at a moderate gm/ID, their bias diodes at the same density
    let per_finger = |polarity: Polarity| -> Result<f64, String> {
        let mut best = (f64::MAX, 0.0);
        for vgs in (20..140).map(|k| k as f64 * 0.025) {
            let s = tt.small(polarity, lc, fw, vgs, 0.6, 0.3).map_err(|e| e.to_string())?;
            if s.id > 0.0 && (s.gm / s.id - CASCODE_GM_ID).abs() < best.0 {
                best = ((s.gm / s.id - CASCODE_GM_ID).abs(), s.id);
            }
        }
        Ok(best.1)
    };
    let cascode_p = ((top_current / per_finger(P)?).ceil() as u32).max(1);
    let cascode_n = ((top_current / per_finger(N)?).ceil() as u32).max(1);
    let bias_p = ((cascode_p as f64 * u / top_current).round() as u32).max(1);
    let bias_n = ((cascode_n as f64 * u / top_current).round() as u32).max(1);

    // output devices in moderate inversion at the swing current with 0.15 V across
    let swing_current = (3.6 / 2.0 - SWING_MARGIN) / (design.load.resistance_kohm * 1e3);
    let out_fingers = |polarity: Polarity| -> Result<u32, String> {
        for fingers in 1..400u32 {
            let width = fingers as f64 * fw;
            if let Ok((_, s)) = tt.at_current(polarity, L_OUTPUT, width, swing_current, SWING_MARGIN, 0.0) {
                if s.vdsat <= 0.8 * SWING_MARGIN && s.gm / s.id >= 10.0 {
                    return Ok(fingers);
                }
            }
        }
        Err(format!("no {polarity:?} output device reaches {:.0} uA at {SWING_MARGIN} V", swing_current * 1e6))
    };
    let op = out_fingers(P)?;
    let on = out_fingers(N)?;

    // translinear stacks: output to stack in the ratio of the design current
    let sp1 = knobs.stack_fingers;
    let iq_design = u * op as f64 / sp1 as f64;
    let sn1 = ((on as f64 * u / iq_design).round() as u32).max(1);

    let input_n = even_fingers(INPUT_AREA_N / L_INPUT, fw);
    let input_p = even_fingers(INPUT_AREA_P / L_INPUT, fw);
    let tail = knobs.tail_units;
    let top = tail / 2;

    let parts = vec![
        // Vgs/R reference and start-up
        part("mpb2", "reference", P, ["nbp", "nbp", "VDD", "VDD"], ls, REFERENCE_FINGERS),
        part("mpb1", "reference", P, ["nb1", "nbp", "VDD", "VDD"], ls, REFERENCE_FINGERS),
        part("mb1", "reference", N, ["nb1", "nr", "VSS", "VSS"], ls, 2 * REFERENCE_FINGERS),
        part("mb2", "reference", N, ["nbp", "nb1", "nr", "VSS"], ls, 2 * REFERENCE_FINGERS),
        part("ms3", "startup", N, ["ns", "nb1", "VSS", "VSS"], 2.0, 4),
        part("ms1", "startup", N, ["nbp", "ns", "VSS", "VSS"], 2.0, 1),
        // bias distribution
        part("mpn", "bias", P, ["nbn", "nbp", "VDD", "VDD"], ls, 1),
        part("mnr", "bias", N, ["nbn", "nbn", "VSS", "VSS"], ls, 1),
        part("mpcn", "bias", P, ["vcn", "nbp", "VDD", "VDD"], ls, 1),
        part("mncb", "cascode_bias", N, ["vcn", "vcn", "ncr", "VSS"], lc, bias_n),
        part("mncp", "bias", N, ["vcp", "nbn", "VSS", "VSS"], ls, 1),
        part("mpcb", "cascode_bias", P, ["vcp", "vcp", "pcr", "VDD"], lc, bias_p),
        part("mnsp", "bias", N, ["vabp", "nbn", "VSS", "VSS"], ls, 1),
        part("msp1", "stack", P, ["sp1", "sp1", "VDD", "VDD"], L_OUTPUT, sp1),
        part("msp2", "stack", P, ["vabp", "vabp", "sp1", "VDD"], L_OUTPUT, AB_FINGERS / 2),
        part("mpsn", "bias", P, ["vabn", "nbp", "VDD", "VDD"], ls, 1),
        part("msn1", "stack", N, ["sn1", "sn1", "VSS", "VSS"], L_OUTPUT, sn1),
        part("msn2", "stack", N, ["vabn", "vabn", "sn1", "VSS"], L_OUTPUT, AB_FINGERS / 2),
        // input stage and current switch
        part("mpt", "tail", P, ["ptail", "nbp", "VDD", "VDD"], ls, tail),
        part("mpip", "input_p", P, ["fn2", "INP", "ptail", "VDD"], L_INPUT, input_p),
        part("mpin", "input_p", P, ["fn1", "INN", "ptail", "VDD"], L_INPUT, input_p),
        part("msw", "switch", P, ["nsw", "vref", "ptail", "VDD"], L_INPUT, tail),
        part("mn6", "switch_mirror", N, ["nsw", "nsw", "VSS", "VSS"], L_SWITCH_MIRROR, 2),
        part("mn7", "switch_mirror", N, ["ntail", "nsw", "VSS", "VSS"], L_SWITCH_MIRROR, 2),
        part("mnip", "input_n", N, ["fp2", "INP", "ntail", "VSS"], L_INPUT, input_n),
        part("mnin", "input_n", N, ["fp1", "INN", "ntail", "VSS"], L_INPUT, input_n),
        // NMOS pair current given back at the folding nodes
        part("mn8", "injection", N, ["ninj", "nsw", "VSS", "VSS"], L_SWITCH_MIRROR, 1),
        part("mpd", "injection", P, ["ninj", "ninj", "VDD", "VDD"], ls, top),
        part("mpi1", "injection", P, ["fp1", "ninj", "VDD", "VDD"], ls, top),
        part("mpi2", "injection", P, ["fp2", "ninj", "VDD", "VDD"], ls, top),
        // summing stage
        part("mp1", "source_top", P, ["fp1", "nbp", "VDD", "VDD"], ls, top),
        part("mp2", "source_top", P, ["fp2", "nbp", "VDD", "VDD"], ls, top),
        part("mpc1", "cascode_p", P, ["la", "vcp", "fp1", "VDD"], lc, cascode_p),
        part("mpc2", "cascode_p", P, ["na", "vcp", "fp2", "VDD"], lc, cascode_p),
        part("mnc1", "cascode_n", N, ["lb", "vcn", "fn1", "VSS"], lc, cascode_n),
        part("mnc2", "cascode_n", N, ["nb", "vcn", "fn2", "VSS"], lc, cascode_n),
        part("mn1", "mirror_bottom", N, ["fn1", "lb", "VSS", "VSS"], ls, BOTTOM_FINGERS),
        part("mn2", "mirror_bottom", N, ["fn2", "lb", "VSS", "VSS"], ls, BOTTOM_FINGERS),
        // floating current source and class-AB control
        part("mfp", "floating", P, ["lb", "vabp", "la", "VDD"], L_OUTPUT, AB_FINGERS),
        part("mfn", "floating", N, ["la", "vabn", "lb", "VSS"], L_OUTPUT, AB_FINGERS),
        part("mab1", "class_ab", P, ["nb", "vabp", "na", "VDD"], L_OUTPUT, AB_FINGERS),
        part("mab2", "class_ab", N, ["na", "vabn", "nb", "VSS"], L_OUTPUT, AB_FINGERS),
        // output stage
        part("mop", "output_p", P, ["OUT", "na", "VDD", "VDD"], L_OUTPUT, op),
        part("mon", "output_n", N, ["OUT", "nb", "VSS", "VSS"], L_OUTPUT, on),
    ];

    let mut sizing = Sizing {
        knobs: knobs.clone(),
        finger_width: fw,
        parts,
        resistors: Vec::new(),
        capacitors: Vec::new(),
        diodes: CLAMPS
            .iter()
            .map(|(name, model, nets)| Diode { name, model, nets: *nets, area: CLAMP_SIDE * CLAMP_SIDE, perimeter: 4.0 * CLAMP_SIDE })
            .collect(),
        load_farads: design.load.capacitance_pf * 1e-12,
        load_ohms: design.load.resistance_kohm * 1e3,
    };

    // reference resistor: VGS of mb1 over the reference current, at tt
    let i_ref = REFERENCE_FINGERS as f64 * u;
    let vgs_ref = tt.vgs_for(N, ls, sizing.width("mb1"), i_ref, 1.6, 0.0)?;
    let r_ref = vgs_ref / i_ref;

    // cascode bias resistors: drop that leaves the sources out of triode
    let (_, source) = tt.at_current(P, ls, fw, u, 0.5, 0.0)?;
    let r_cascode = (source.vdsat + 0.1) / u;

    // current-switch reference in the both-pairs window at the slow cold low supply
    let ratio = 0.47;

    let res = |name, role, nets, width: f64, ohms: f64| Resistor { name, role, nets, width, length: resistor_length(width, ohms), ohms };
    sizing.resistors = vec![
        res("rb", "reference", ["nr", "VSS"], 0.69, r_ref),
        res("rsu", "startup", ["VDD", "ns"], 0.35, STARTUP_OHMS),
        res("rcn", "cascode_bias", ["ncr", "VSS"], 0.69, r_cascode),
        res("rcp", "cascode_bias", ["VDD", "pcr"], 0.69, r_cascode),
        res("rv1", "switch_reference", ["VDD", "vref"], 0.35, DIVIDER_OHMS * (1.0 - ratio)),
        res("rv2", "switch_reference", ["vref", "VSS"], 0.35, DIVIDER_OHMS * ratio),
    ];

    // cascode bias resistors trimmed so the sources sit at their drop at tt
    for _ in 0..3 {
        let b = bias(&sizing, tt)?;
        let q = quiescent(&sizing, tt, &b)?;
        let (vsg_out, _) = tt.at_current(P, L_OUTPUT, sizing.width("mop"), q.current, tt.point.vdd / 2.0, 0.0)?;
        let (vgs_out, _) = tt.at_current(N, L_OUTPUT, sizing.width("mon"), q.current, tt.point.vdd / 2.0, 0.0)?;
        let (top_drop, bottom_drop) = source_drops(&sizing, tt, &b, top_current, vsg_out, vgs_out)?;
        for (name, error) in [("rcp", DROP_TOP - top_drop), ("rcn", DROP_BOTTOM - bottom_drop)] {
            let r = sizing.resistors.iter_mut().find(|r| r.name == name).unwrap();
            r.ohms = (r.ohms + error / u).max(10e3);
            r.length = resistor_length(r.width, r.ohms);
        }
    }

    // nulling resistors, then Miller capacitors first from the slowest gm and
    // then scaled until the slowest modelled crossing sits on the floor
    let tt_out = output_gm(&sizing, tt)?;
    let rz = NULLING_GM_RATIO / tt_out;
    sizing.resistors.push(res("rz1", "nulling", ["OUT", "zc1"], 5.73, rz));
    sizing.resistors.push(res("rz2", "nulling", ["OUT", "zc2"], 5.73, rz));
    let mut cc_total = slowest.gm(&sizing)? / (2.0 * PI * ugb_floor);
    for pass in 0..4 {
        let side = ((cc_total / 2.0 / 2.0e-15).sqrt() * 100.0).floor() / 100.0;
        sizing.capacitors = vec![
            Capacitor { name: "cc1", role: "miller", nets: ["zc1", "na"], side, farads: 2.0e-15 * side * side },
            Capacitor { name: "cc2", role: "miller", nets: ["zc2", "nb"], side, farads: 2.0e-15 * side * side },
        ];
        if pass == 3 {
            break;
        }
        let reached = slowest.ugb(&sizing)?;
        cc_total *= 0.995 * reached / ugb_floor;
    }
    Ok(sizing)
}

// ----------------------------------------------------------------------------
// Model at one corner and supply
// ----------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct Bias {
    pub i_ref: f64,
    pub unit: f64,
    pub r_cascode: f64,
}

pub fn bias(s: &Sizing, env: &Env) -> Result<Bias, String> {
    let r = s.resistor("rb");
    let ohms = env.resistance(r.width, r.length);
    let width = s.width("mb1");
    let length = s.part("mb1").length;
    let mut current = REFERENCE_FINGERS as f64 * s.knobs.unit_a;
    for _ in 0..30 {
        let vgs = env.vgs_for(Polarity::N, length, width, current, 1.6, 0.0)?;
        current = 0.5 * current + 0.5 * vgs / ohms;
    }
    let rc = s.resistor("rcn");
    Ok(Bias { i_ref: current, unit: current / REFERENCE_FINGERS as f64, r_cascode: env.resistance(rc.width, rc.length) })
}

// gm of both output devices at the quiescent current
pub fn output_gm(s: &Sizing, env: &Env) -> Result<f64, String> {
    let b = bias(s, env)?;
    let q = quiescent(s, env, &b)?;
    Ok(q.gm_p + q.gm_n)
}

#[derive(Clone, Debug)]
pub struct Quiescent {
    pub current: f64,
    pub gm_p: f64,
    pub gm_n: f64,
    pub cgg: f64,
}

// The translinear loops set each output device's current. The class-AB
// branch is taken as split evenly, and the two loops are met by the
// geometric mean, which is exact in weak inversion.
pub fn quiescent(s: &Sizing, env: &Env, b: &Bias) -> Result<Quiescent, String> {
    use Polarity::{N, P};
    let vdd = env.point.vdd;
    let half = s.top_units() as f64 * b.unit / 2.0;
    let one_side = |polarity: Polarity, stack1: &str, stack2: &str, ab: &str, out: &str| -> Result<f64, String> {
        // diodes sit at VDS = VGS
        let diode = |width: f64, vsb: f64| -> Result<f64, String> {
            let mut vgs = 1.0;
            for _ in 0..4 {
                vgs = env.vgs_for(polarity, L_OUTPUT, width, b.unit, vgs, vsb)?;
            }
            Ok(vgs)
        };
        let v1 = diode(s.width(stack1), 0.0)?;
        let v2 = diode(s.width(stack2), v1)?;
        let target = v1 + v2;
        let w_out = s.width(out);
        let w_ab = s.width(ab);
        // the class-AB devices span both output gates, about 1.7 V below VDD
        let loop_voltage = |iq: f64| -> Result<f64, String> {
            let vo = env.vgs_for(polarity, L_OUTPUT, w_out, iq, vdd / 2.0, 0.0)?;
            let va = env.vgs_for(polarity, L_OUTPUT, w_ab, half, (vdd - 1.7).max(0.3), vo)?;
            Ok(vo + va)
        };
        let (mut low, mut high) = (1e-8_f64, 3e-3_f64);
        for _ in 0..40 {
            let middle = (low * high).sqrt();
            if loop_voltage(middle)? < target { low = middle } else { high = middle }
        }
        Ok((low * high).sqrt())
    };
    let iq_p = one_side(P, "msp1", "msp2", "mab1", "mop")?;
    let iq_n = one_side(N, "msn1", "msn2", "mab2", "mon")?;
    let current = (iq_p * iq_n).sqrt();
    let (_, sp) = env.at_current(P, L_OUTPUT, s.width("mop"), current, vdd / 2.0, 0.0)?;
    let (_, sn) = env.at_current(N, L_OUTPUT, s.width("mon"), current, vdd / 2.0, 0.0)?;
    Ok(Quiescent { current, gm_p: sp.gm, gm_n: sn.gm, cgg: sp.cgg + sn.cgg })
}

#[derive(Clone, Debug)]
pub struct Input {
    pub gm: f64,
    pub gm_p: f64,
    pub gm_n: f64,
    pub gds_p: f64,
    pub gds_n: f64,
    pub current_n: f64,
    pub ptail: f64,
    pub ntail: f64,
}

// Input stage at a common-mode level. The tail, the PMOS pair and the switch
// share one source node, which is solved by bisection on its voltage.
pub fn input(s: &Sizing, env: &Env, b: &Bias, vcm: f64) -> Result<Input, String> {
    use Polarity::{N, P};
    let vdd = env.point.vdd;
    let tail = s.knobs.tail_units as f64 * b.unit;
    let wp = s.width("mpip");
    let wn = s.width("mnip");
    let ws = s.width("msw");
    let divider = s.resistor("rv2").ohms / (s.resistor("rv1").ohms + s.resistor("rv2").ohms);
    let vref = divider * vdd;
    let bottom = 0.35;
    let id = |polarity, length, width, vgs: f64, vds: f64, vsb: f64| -> Result<f64, String> {
        if vgs <= 0.0 {
            return Ok(0.0);
        }
        env.small(polarity, length, width, vgs, vds, vsb).map(|x| x.id).map_err(|e| e.to_string())
    };
    let total = |ptail: f64| -> Result<(f64, f64), String> {
        let pair = 2.0 * id(P, L_INPUT, wp, ptail - vcm, ptail - bottom, vdd - ptail)?;
        let switch = id(P, L_INPUT, ws, ptail - vref, ptail - 0.9, vdd - ptail)?;
        Ok((pair, switch))
    };
    let (mut low, mut high) = (vcm.max(vref), vdd);
    for _ in 0..50 {
        let middle = 0.5 * (low + high);
        let (pair, switch) = total(middle)?;
        if pair + switch < tail { low = middle } else { high = middle }
    }
    let ptail = 0.5 * (low + high);
    let (pair, switch) = total(ptail)?;
    let scale = tail / (pair + switch).max(1e-15);
    let (i_p, i_n) = (pair * scale / 2.0, switch * scale / 2.0);

    let (gm_p, gds_p) = if i_p > 1e-10 {
        let x = env.small(P, L_INPUT, wp, ptail - vcm, ptail - bottom, vdd - ptail).map_err(|e| e.to_string())?;
        (x.gm * i_p / x.id, x.gds)
    } else {
        (0.0, 0.0)
    };
    let (mut gm_n, mut gds_n, mut ntail) = (0.0, 0.0, 0.0);
    if i_n > 1e-10 {
        for _ in 0..6 {
            let vgs = env.vgs_for(N, L_INPUT, wn, i_n, vdd - 0.3 - ntail, ntail)?;
            ntail = (vcm - vgs).max(0.0);
        }
        let (_, x) = env.at_current(N, L_INPUT, wn, i_n, vdd - 0.3 - ntail, ntail)?;
        gm_n = x.gm;
        gds_n = x.gds;
    }
    Ok(Input { gm: gm_p + gm_n, gm_p, gm_n, gds_p, gds_n, current_n: 2.0 * i_n, ptail, ntail })
}

#[derive(Clone, Debug)]
pub struct Figures {
    pub gain_db: f64,
    pub ugb_hz: f64,
    pub pm_deg: f64,
    pub gm_in: f64,
    pub quiescent_a: f64,
    pub supply_a: f64,
    pub window: (f64, f64, f64),
}

// Small-signal figures at one output level, with the supply current
pub fn figures(s: &Sizing, env: &Env, level: f64) -> Result<Figures, String> {
    let mut one = figures_at(s, env, &[level])?;
    Ok(one.remove(0))
}

// Figures at several output levels of one point. The bias, the quiescent
// current and the both-pairs window do not depend on the level, so they are
// solved once, and an error comes out as it would level by level.
pub fn figures_at(s: &Sizing, env: &Env, levels: &[f64]) -> Result<Vec<Figures>, String> {
    let b = bias(s, env)?;
    let q = quiescent(s, env, &b)?;
    let mut both_pairs = None;
    levels.iter().map(|&level| level_figures(s, env, &b, &q, level, &mut both_pairs)).collect()
}

fn level_figures(s: &Sizing, env: &Env, b: &Bias, q: &Quiescent, level: f64, both_pairs: &mut Option<(f64, f64, f64)>) -> Result<Figures, String> {
    use Polarity::{N, P};
    let vdd = env.point.vdd;
    let inp = input(s, env, b, level)?;
    let top = s.top_units() as f64 * b.unit;

    // output stage at the level, currents from the class-AB split
    let load = (level - vdd / 2.0) / s.load_ohms;
    let (active, idle) = class_ab_split(q.current, top, load.abs());
    let (i_p, i_n) = if load >= 0.0 { (active, idle) } else { (idle, active) };
    let (vsg_out, op) = env.at_current(P, L_OUTPUT, s.width("mop"), i_p, vdd - level, 0.0)?;
    let (vgs_out, on) = env.at_current(N, L_OUTPUT, s.width("mon"), i_n, level, 0.0)?;

    // first-stage output resistance, cascoded both ways
    let ls = s.knobs.l_source;
    let lc = s.knobs.l_cascode;
    let bottom_current = top + (s.knobs.tail_units as f64 * b.unit - inp.current_n) / 2.0;
    let (vsd_top, vds_bottom) = source_drops(s, env, b, top, vsg_out, vgs_out)?;
    let (_, src) = env.at_current(P, ls, s.width("mp2"), top, vsd_top, 0.0)?;
    let (_, inj) = env.at_current(P, ls, s.width("mpi2"), (inp.current_n / 2.0).max(1e-9), vsd_top, 0.0)?;
    let (_, casp) = env.at_current(P, lc, s.width("mpc2"), top, vsg_out - vsd_top, vsd_top)?;
    let up = (casp.gm + casp.gmb) / casp.gds / (src.gds + inj.gds + inp.gds_n) + 1.0 / casp.gds;
    let (_, bot) = env.at_current(N, ls, s.width("mn2"), bottom_current, vds_bottom, 0.0)?;
    let (_, casn) = env.at_current(N, lc, s.width("mnc2"), top, vgs_out - vds_bottom, vds_bottom)?;
    let down = (casn.gm + casn.gmb) / casn.gds / (bot.gds + inp.gds_p) + 1.0 / casn.gds;
    let r1 = up * down / (up + down);

    let a2 = (op.gm + on.gm) / (1.0 / s.load_ohms + op.gds + on.gds);
    let gain = inp.gm * r1 * a2;

    // poles: Miller-split output pole and the nulling resistor with the gates
    let cc: f64 = s.capacitors.iter().map(|c| env.capacitance(c.side, c.side)).sum();
    let gbw = inp.gm / (2.0 * PI * cc);
    let gates = op.cgg + on.cgg;
    let p2 = (op.gm + on.gm) / (2.0 * PI * s.load_farads * (1.0 + gates / cc));
    let rz = s.resistor("rz1");
    let p3 = 1.0 / (2.0 * PI * env.resistance(rz.width, rz.length) * gates / 2.0);

    // The floating class-AB devices pass the signal from one output gate to
    // the other through their source, a pole of their gm with the larger gate.
    let (_, ab_p) = env.at_current(P, L_OUTPUT, s.width("mab1"), top / 2.0, 1.0, vsg_out)?;
    let (_, ab_n) = env.at_current(N, L_OUTPUT, s.width("mab2"), top / 2.0, 1.0, vgs_out)?;
    let p4 = (ab_p.gm + ab_n.gm) / (2.0 * PI * op.cgg.max(on.cgg));

    // Miller zero, each capacitor with half the output gm behind its resistor
    let rz_ohms = env.resistance(rz.width, rz.length);
    let beyond = rz_ohms - 2.0 / (op.gm + on.gm);
    let zero = if beyond > 0.0 { 1.0 / (2.0 * PI * cc / 2.0 * beyond) } else { f64::INFINITY };

    // the crossing moves with the poles and the zero near it
    let mut ugb = gbw;
    let lag = |f: f64| (f / p2).atan() + (f / p3).atan() + (f / p4).atan() - (f / zero).atan();
    for _ in 0..30 {
        let stretch = (1.0 + (ugb / p2).powi(2)).sqrt() * (1.0 + (ugb / p3).powi(2)).sqrt() * (1.0 + (ugb / p4).powi(2)).sqrt()
            / (1.0 + (ugb / zero).powi(2)).sqrt();
        ugb = 0.5 * ugb + 0.5 * gbw / stretch;
    }
    let pm = 90.0 - lag(ugb).to_degrees();

    // Supply current: reference, five bias branches, tail and top sources in
    // units, and one and a half times the NMOS pair's tail at the injection
    let units = (2 * REFERENCE_FINGERS + 5) as f64 + 2.0 * s.knobs.tail_units as f64;
    let resistors = vdd / env.resistance(s.resistor("rsu").width, s.resistor("rsu").length)
        + vdd / (env.resistance(0.35, s.resistor("rv1").length) + env.resistance(0.35, s.resistor("rv2").length));
    let supply = units * b.unit + 1.5 * inp.current_n + i_p.max(i_n) - load.abs() + resistors;

    Ok(Figures {
        gain_db: 20.0 * gain.log10(),
        ugb_hz: ugb,
        pm_deg: pm,
        gm_in: inp.gm,
        quiescent_a: q.current,
        supply_a: supply,
        window: match *both_pairs {
            Some(found) => found,
            None => *both_pairs.insert(window(s, env, b)?),
        },
    })
}

// The class-AB devices share the branch current, and in weak inversion each
// output current is the quiescent one times half the branch over its own
// device's share. A load drives one share down, so the idle device falls
// towards half the quiescent current.
pub fn class_ab_split(quiescent: f64, branch: f64, load: f64) -> (f64, f64) {
    let half = branch / 2.0;
    let difference = |small: f64| quiescent * half / small - quiescent * half / (branch - small);
    let (mut low, mut high) = (1e-6 * branch, half);
    for _ in 0..60 {
        let middle = 0.5 * (low + high);
        if difference(middle) > load { low = middle } else { high = middle }
    }
    let small = 0.5 * (low + high);
    (quiescent * half / small, quiescent * half / (branch - small))
}

// Drops across the summing-stage sources: what the cascode bias diode and its
// resistor leave above each cascode's own VGS
pub fn source_drops(s: &Sizing, env: &Env, b: &Bias, current: f64, node_top: f64, node_bottom: f64) -> Result<(f64, f64), String> {
    use Polarity::{N, P};
    let lc = s.knobs.l_cascode;
    let diode = |polarity: Polarity, name: &str, resistor: &str| -> Result<f64, String> {
        let r = s.resistor(resistor);
        let shift = b.unit * env.resistance(r.width, r.length);
        let mut vgs = 1.0;
        for _ in 0..4 {
            vgs = env.vgs_for(polarity, lc, s.width(name), b.unit, vgs, shift)?;
        }
        Ok(vgs + shift)
    };
    let drop = |polarity: Polarity, bias: f64, cascode: &str, node: f64| -> Result<f64, String> {
        let mut drop: f64 = 0.3;
        for _ in 0..8 {
            let vgs = env.vgs_for(polarity, lc, s.width(cascode), current, (node - drop).max(0.05), drop)?;
            drop = (bias - vgs).max(0.05);
        }
        Ok(drop)
    };
    Ok((drop(P, diode(P, "mpcb", "rcp")?, "mpc2", node_top)?, drop(N, diode(N, "mncb", "rcn")?, "mnc2", node_bottom)?))
}

// Common-mode range where both pairs can conduct, and the switch point
pub fn window(s: &Sizing, env: &Env, b: &Bias) -> Result<(f64, f64, f64), String> {
    use Polarity::{N, P};
    let vdd = env.point.vdd;
    let tail = s.knobs.tail_units as f64 * b.unit;
    let quarter = tail / 4.0;
    let divider = s.resistor("rv2").ohms / (s.resistor("rv1").ohms + s.resistor("rv2").ohms);
    let vref = divider * vdd;
    let (_, sink) = env.at_current(N, L_SWITCH_MIRROR, s.width("mn7"), tail / 2.0, 0.3, 0.0)?;
    let mut ntail = sink.vdsat;
    let mut low = 0.0;
    for _ in 0..4 {
        low = ntail + env.vgs_for(N, L_INPUT, s.width("mnip"), quarter, 1.0, ntail)?;
        ntail = sink.vdsat.max(0.1);
    }
    let (_, source) = env.at_current(P, s.knobs.l_source, s.width("mpt"), tail, 0.3, 0.0)?;
    let ptail = vdd - source.vdsat.max(0.1);
    let high = ptail - env.vgs_for(P, L_INPUT, s.width("mpip"), quarter, 1.0, vdd - ptail)?;
    Ok((low, vref, high))
}

// ----------------------------------------------------------------------------
// Views of a sizing
// ----------------------------------------------------------------------------

fn number(x: f64) -> String {
    let text = format!("{x:.4}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

pub fn netlist(s: &Sizing) -> String {
    let mut text = String::new();
    writeln!(text, "* dac_buffer: written by kudzu-sizer from the sizing database").unwrap();
    writeln!(text, ".subckt dac_buffer {}", PORTS.join(" ")).unwrap();
    // Each finger gets the junctions of its own contacted diffusion, so no
    // drain or source node floats free of its well or substrate. The kit
    // scales mismatch by its own mult, which m does not set.
    let area = s.finger_width * DIFFUSION_UM;
    let perimeter = 2.0 * (s.finger_width + DIFFUSION_UM);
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
    for r in &s.resistors {
        writeln!(text, "X{} {} {} VSS sky130_fd_pr__res_xhigh_po W={} L={}", r.name, r.nets[0], r.nets[1], number(r.width), number(r.length)).unwrap();
    }
    for c in &s.capacitors {
        writeln!(text, "X{} {} {} sky130_fd_pr__cap_mim_m3_1 W={} L={}", c.name, c.nets[0], c.nets[1], number(c.side), number(c.side)).unwrap();
    }
    for d in &s.diodes {
        writeln!(text, "X{} {} {} sky130_fd_pr__{} area={} perim={}", d.name, d.nets[0], d.nets[1], d.model, number(d.area), number(d.perimeter)).unwrap();
    }
    writeln!(text, ".ends dac_buffer").unwrap();
    text
}

// the matched tiles the array compiler draws
pub const TILES: [(&str, &str, [&str; 2]); 3] = [
    ("nmos_pair", "pair", ["mnip", "mnin"]),
    ("pmos_pair", "pair", ["mpip", "mpin"]),
    ("pmos_mirror", "mirror", ["mp1", "mp2"]),
];

pub fn sizes_toml(s: &Sizing) -> String {
    let mut text = String::new();
    writeln!(text, "# Sizing database of dac_buffer, written by `kudzu-sizer size`").unwrap();
    writeln!(text, "finger_width_um = {}\n", number(s.finger_width)).unwrap();
    for p in &s.parts {
        let model = match p.polarity {
            Polarity::N => "nfet_g5v0d10v5",
            Polarity::P => "pfet_g5v0d10v5",
        };
        writeln!(text, "[[device]]\nname    = \"{}\"\nrole    = \"{}\"\nmodel   = \"{model}\"", p.name, p.role).unwrap();
        writeln!(text, "w_um    = {}\nl_um    = {}\nfingers = {}\n", number(p.fingers as f64 * s.finger_width), number(p.length), p.fingers).unwrap();
    }
    for r in &s.resistors {
        writeln!(text, "[[resistor]]\nname  = \"{}\"\nrole  = \"{}\"\nmodel = \"res_xhigh_po\"", r.name, r.role).unwrap();
        writeln!(text, "w_um  = {}\nl_um  = {}\nvalue = {:.1}\n", number(r.width), number(r.length), r.ohms).unwrap();
    }
    for c in &s.capacitors {
        writeln!(text, "[[capacitor]]\nname  = \"{}\"\nrole  = \"{}\"\nmodel = \"cap_mim_m3_1\"", c.name, c.role).unwrap();
        writeln!(text, "w_um  = {}\nl_um  = {}\nvalue = {:.4e}\n", number(c.side), number(c.side), c.farads).unwrap();
    }
    for d in &s.diodes {
        writeln!(text, "[[diode]]\nname  = \"{}\"\nrole  = \"clamp\"\nmodel = \"{}\"", d.name, d.model).unwrap();
        writeln!(text, "w_um  = {}\nl_um  = {}\nvalue = {}\n", number(CLAMP_SIDE), number(CLAMP_SIDE), number(d.area)).unwrap();
    }
    for (name, kind, devices) in TILES {
        writeln!(text, "[[tile]]\nname    = \"{name}\"\nkind    = \"{kind}\"\ndevices = [\"{}\", \"{}\"]\n", devices[0], devices[1]).unwrap();
    }
    text
}

#[derive(Clone, Debug, PartialEq)]
pub struct Predicted {
    pub input_gm_s: f64,
    pub open_loop_gain_vv: f64,
    pub ugb_hz: f64,
}

pub fn predict(s: &Sizing, tt: &Env) -> Result<Predicted, String> {
    let f = figures(s, tt, tt.point.vdd / 2.0)?;
    Ok(Predicted { input_gm_s: f.gm_in, open_loop_gain_vv: 10f64.powf(f.gain_db / 20.0), ugb_hz: f.ugb_hz })
}

pub fn predicted_toml(p: &Predicted, point: &Point) -> String {
    format!(
        "# Predictions of `kudzu-sizer size` at {}, output at VDD/2\n\
         input_gm_s        = {:.6e}\n\
         open_loop_gain_vv = {:.6e}\n\
         ugb_hz            = {:.6e}\n",
        point.label(),
        p.input_gm_s,
        p.open_loop_gain_vv,
        p.ugb_hz
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn class_ab_split_holds_the_difference() {
        let (active, idle) = class_ab_split(70e-6, 8e-6, 150e-6);
        assert!((active - idle - 150e-6).abs() < 1e-9);
        assert!(idle > 35e-6 && idle < 70e-6, "{idle}");
        let (a, i) = class_ab_split(70e-6, 8e-6, 0.0);
        assert!((a - 70e-6).abs() < 1e-9 && (i - 70e-6).abs() < 1e-9);
        let (_, far) = class_ab_split(70e-6, 8e-6, 1e-2);
        assert!((far - 35e-6).abs() < 1e-6, "{far}");
    }

    #[test]
    fn even_rounding_for_pairs() {
        assert_eq!(even_fingers(67.5, 6.0), 12);
        assert_eq!(even_fingers(145.0, 6.0), 24);
        assert_eq!(even_fingers(1.0, 6.0), 2);
    }
}
