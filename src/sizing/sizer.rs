// ----------------------------------------------------------------------------
// sizer.rs         corner search of the buffer sizing
// ----------------------------------------------------------------------------

use std::fmt::Write;
use std::path::Path;
use std::thread;

use crate::blocks::dac_buffer::{self, Aims, Figures, Knobs, Sizing, State};
use crate::gmid::tables::{self, TableSet, Worst};
use crate::kit;
use crate::pool;
use crate::publish;
use crate::sizing::design::Design;
use crate::sizing::model::{Env, Kit, Point, ResistorModel, Spread};
use crate::sizing::spec::Limits;

// ----------------------------------------------------------------------------
// Requirements
// ----------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct Requirements {
    pub gain_db: f64,
    pub ugb_hz: f64,
    pub pm_deg: f64,
    pub pm_aim: [f64; 2],
    pub psrr_db: f64,
    pub supply_a: f64,
    pub input_gm_s: f64,
    pub loop_sigma_v: f64,
    pub swing_gain_db: f64,
}

pub fn requirements(design: &Design, limits: &Limits, file: &Path) -> Result<Requirements, String> {
    let m = &design.margins;
    Ok(Requirements {
        gain_db: limits.bound("open_loop_gain", file)? + m.gain_db,
        ugb_hz: limits.bound("unity_gain_bandwidth", file)? * (1.0 + m.ugb_pct / 100.0),
        pm_deg: limits.bound("phase_margin", file)? + m.pm_deg,
        pm_aim: m.phase_margin_deg,
        psrr_db: limits.bound("psrr_10k", file)? + m.psrr_db,
        supply_a: limits.bound("quiescent_current", file)? * 1e-6 * (1.0 - m.quiescent_pct / 100.0),
        input_gm_s: m.input_gm_us * 1e-6,
        loop_sigma_v: m.loop_sigma_mv * 1e-3,
        // the follower's gain is within 0.1% of unity while the loop gain is 60 dB or more
        swing_gain_db: 60.0 + m.gain_db,
    })
}

// ----------------------------------------------------------------------------
// Points and candidates
// ----------------------------------------------------------------------------

// Every corner of the limits file at every supply and temperature its binding
// rows are held at
pub fn points(limits: &Limits, file: &Path) -> Result<Vec<Point>, String> {
    let mut all = Vec::new();
    for corner in &limits.corner {
        let spread = |word: &Option<String>, key: &str| Spread::parse(word.as_deref()).map_err(|e| format!("{}: corner {}, key '{key}': {e}", file.display(), corner.name));
        let res = spread(&corner.res, "res")?;
        let cap = spread(&corner.cap, "cap")?;
        for temp in limits.temperatures() {
            if temp.fract() != 0.0 {
                return Err(format!("{}: {temp} C is not a whole temperature of the tables", file.display()));
            }
            for vdd in limits.supplies() {
                all.push(Point { process: corner.process.clone(), temp: temp as i32, vdd, res, cap });
            }
        }
    }
    Ok(all)
}

pub fn candidates(design: &Design) -> Vec<Knobs> {
    let s = &design.search;
    let mut all = Vec::new();
    for &unit in &s.unit_ua {
        for &tail_units in &s.tail_units {
            for &top_units in &s.cascode_units {
                for &stack_units in &s.stack_units {
                    for &l_source in &s.source_l_um {
                        for &l_cascode in &s.cascode_l_um {
                            for &cascode_gm_id in &s.cascode_gm_id {
                                for &l_output in &s.output_l_um {
                                    for &output_scale in &s.output_scale {
                                        for (&floating_scale, &class_ab_share) in s.floating_scale.iter().flat_map(|f| s.class_ab_share.iter().map(move |c| (f, c))) {
                                            for &iq in &s.iq_aim_ua {
                                                all.push(Knobs {
                                                    unit_a: unit * 1e-6,
                                                    tail_units,
                                                    top_units,
                                                    stack_units,
                                                    l_source,
                                                    l_cascode,
                                                    l_output,
                                                    output_scale,
                                                    floating_scale,
                                                    class_ab_share,
                                                    cascode_gm_id,
                                                    iq_aim: iq * 1e-6,
                                                });
                                            }
                                        }
                                    }
                                }
                            }
                        }
                    }
                }
            }
        }
    }
    all
}

#[derive(Clone, Debug)]
pub struct Worsts {
    pub gain_db: (String, f64),
    pub ugb_hz: (String, f64),
    pub pm_deg: (String, f64),
    pub gm_db: (String, f64),
    pub psrr_db: (String, f64),
    pub supply_a: (String, f64),
    pub swing_gain_db: (String, f64),
    pub input_gm_tt: f64,
    pub loop_sigma_v: f64,
    pub window: Vec<String>,
}

pub struct Evaluated {
    pub sizing: Sizing,
    pub worst: Worsts,
    pub misses: Vec<String>,
    // the model's figures at every point, level and resistor model
    pub rows: Vec<(ResistorModel, Point, f64, Figures)>,
}

pub const MODELS: [ResistorModel; 2] = [ResistorModel::Flat, ResistorModel::Kit];

fn model_name(model: ResistorModel) -> &'static str {
    match model {
        ResistorModel::Flat => "flat resistors",
        ResistorModel::Kit => "kit resistor coefficient",
    }
}

// Worst current with the loop mismatch at 3 sigma on the output stage
fn supply_with_mismatch(f: &Figures, sigma: f64) -> f64 {
    f.supply_a + f.iq_a * (f.output_gm_id * 3.0 * sigma).exp_m1()
}

pub fn evaluate(sizing: Sizing, kit: &Kit, all: &[Point], typical: &Point, req: &Requirements) -> Result<Evaluated, String> {
    let (mut gain, mut ugb, mut pm, mut gm, mut psrr, mut supply) = (Vec::new(), Vec::new(), Vec::new(), Vec::new(), Vec::new(), Vec::new());
    let mut swing = Vec::new();
    let mut window = Vec::new();
    let mut rows = Vec::new();
    let mut input_gm_tt = f64::MAX;
    let (sigma_p, sigma_n) = dac_buffer::loop_sigmas(&sizing);
    let sigma = sigma_p.max(sigma_n);
    for model in MODELS {
        let mut state = State::new();
        for point in all {
            let env = Env::new(kit, point.clone())?;
            for (index, level) in dac_buffer::levels(point.vdd).into_iter().enumerate() {
                let f = dac_buffer::figures(&sizing, &env, model, index, &mut state)?;
                let at = format!("{}, output {level:.2} V, {}", point.label(), model_name(model));
                gain.push((at.clone(), f.gain_db));
                ugb.push((at.clone(), f.ugb_hz));
                pm.push((at.clone(), f.pm_deg));
                gm.push((at.clone(), f.gm_db));
                psrr.push((at.clone(), f.psrr_10k_db));
                supply.push((at.clone(), supply_with_mismatch(&f, sigma)));
                if point == typical && index == 1 && model == ResistorModel::Flat {
                    input_gm_tt = f.gm_in;
                }
                rows.push((model, point.clone(), level, f));
            }
            let (low_gain, high_gain) = dac_buffer::swing_gains(&sizing, &env, model, &mut state)?;
            swing.push((format!("{}, output 0.15 V, {}", point.label(), model_name(model)), low_gain));
            swing.push((format!("{}, output VDD - 0.15 V, {}", point.label(), model_name(model)), high_gain));
            if model == ResistorModel::Flat {
                let (low, vref, high) = dac_buffer::window(&sizing, &env)?;
                if !(vref > low + 0.02 && vref < high - 0.02) {
                    window.push(format!("{}: switch at {vref:.3} V outside the both-pairs window {low:.3} to {high:.3} V", point.label()));
                }
            }
        }
    }
    let pick = |v: &[(String, f64)], w| tables::worst(v, w).map_err(|e| e.to_string());
    let worst = Worsts {
        gain_db: pick(&gain, Worst::Least)?,
        ugb_hz: pick(&ugb, Worst::Least)?,
        pm_deg: pick(&pm, Worst::Least)?,
        gm_db: pick(&gm, Worst::Least)?,
        psrr_db: pick(&psrr, Worst::Least)?,
        supply_a: pick(&supply, Worst::Greatest)?,
        swing_gain_db: pick(&swing, Worst::Least)?,
        input_gm_tt,
        loop_sigma_v: sigma,
        window,
    };

    let mut misses = Vec::new();
    if worst.gain_db.1 < req.gain_db {
        misses.push(format!("open_loop_gain: {:.1} dB at {}, below {:.1} dB with margin", worst.gain_db.1, worst.gain_db.0, req.gain_db));
    }
    if worst.ugb_hz.1 < req.ugb_hz {
        misses.push(format!("unity_gain_bandwidth: {} at {}, below {} with margin", engineering(worst.ugb_hz.1, "Hz"), worst.ugb_hz.0, engineering(req.ugb_hz, "Hz")));
    }
    if worst.pm_deg.1 < req.pm_deg {
        misses.push(format!("phase_margin: {:.1} deg at {}, below {:.1} deg with margin", worst.pm_deg.1, worst.pm_deg.0, req.pm_deg));
    }
    if worst.psrr_db.1 < req.psrr_db {
        misses.push(format!("psrr_10k: {:.1} dB at {}, below {:.1} dB with margin", worst.psrr_db.1, worst.psrr_db.0, req.psrr_db));
    }
    if worst.supply_a.1 > req.supply_a {
        misses.push(format!(
            "quiescent_current: {} at {} with 3 sigma of loop mismatch, above {} with margin",
            engineering(worst.supply_a.1, "A"),
            worst.supply_a.0,
            engineering(req.supply_a, "A")
        ));
    }
    if worst.swing_gain_db.1 < req.swing_gain_db {
        misses.push(format!("swing: loop gain {:.1} dB at {}, below {:.1} dB with margin", worst.swing_gain_db.1, worst.swing_gain_db.0, req.swing_gain_db));
    }
    if worst.input_gm_tt < req.input_gm_s {
        misses.push(format!("input gm: {} at {}, below {}", engineering(worst.input_gm_tt, "S"), typical.label(), engineering(req.input_gm_s, "S")));
    }
    if worst.loop_sigma_v > req.loop_sigma_v {
        misses.push(format!("class-AB loop: VGS sigma {:.2} mV, above {:.2} mV", worst.loop_sigma_v * 1e3, req.loop_sigma_v * 1e3));
    }
    misses.extend(worst.window.iter().map(|w| format!("both-pairs window: {w}")));
    Ok(Evaluated { sizing, worst, misses, rows })
}

// A value with the SI prefix that leaves one to three digits before the point
pub fn engineering(value: f64, unit: &str) -> String {
    const PREFIXES: [(f64, &str); 9] = [(1e9, "G"), (1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")];
    if !value.is_finite() || value == 0.0 {
        return format!("{value} {unit}");
    }
    let (scale, prefix) = PREFIXES.iter().copied().find(|(scale, _)| value.abs() >= *scale).unwrap_or(PREFIXES[8]);
    let scaled = value / scale;
    let decimals = if scaled.abs() >= 100.0 { 1 } else if scaled.abs() >= 10.0 { 2 } else { 3 };
    format!("{scaled:.decimals$} {prefix}{unit}")
}

// ----------------------------------------------------------------------------
// Search
// ----------------------------------------------------------------------------

// Slow and typical points at 27 C and above, where the crossing is lowest
struct SlowPoints<'a> {
    kit: &'a Kit<'a>,
    points: Vec<Point>,
}

impl dac_buffer::Slowest for SlowPoints<'_> {
    fn least(&self, s: &Sizing) -> Result<dac_buffer::Slow, String> {
        let mut least = dac_buffer::Slow { gm: f64::MAX, ugb_hz: f64::MAX, psrr_db: f64::MAX };
        let mut state = State::new();
        for point in &self.points {
            let env = Env::new(self.kit, point.clone())?;
            for index in 0..3 {
                let (l, gm_in, psrr) = dac_buffer::loop_at(s, &env, ResistorModel::Flat, index, &mut state)?;
                least.gm = least.gm.min(gm_in);
                least.ugb_hz = least.ugb_hz.min(l.ugb_hz);
                least.psrr_db = least.psrr_db.min(psrr);
            }
        }
        Ok(least)
    }
}

#[derive(Clone, Debug)]
pub struct Predicted {
    pub input_gm_s: f64,
    pub open_loop_gain_vv: f64,
    pub ugb_hz: f64,
    pub supply_a: f64,
}

pub struct Outcome {
    pub chosen: Evaluated,
    pub table: String,
    pub predicted: Predicted,
    pub tt: Point,
    pub hot: (Point, usize),
    pub tried: usize,
    pub feasible: usize,
    pub failures: Vec<String>,
}

fn typical_point(limits: &Limits, all: &[Point], file: &Path) -> Result<Point, String> {
    let typical = limits.corner.iter().find(|c| c.process == "tt").ok_or_else(|| format!("{}: no tt corner", file.display()))?;
    all.iter()
        .find(|p| p.process == "tt" && p.temp as f64 == typical.temp && p.vdd == typical.vdd)
        .cloned()
        .ok_or_else(|| format!("{}: the tt corner is not among the points", file.display()))
}

// point and output level of the greatest supply current with flat resistors,
// as sign-off simulates them
fn hot_point(e: &Evaluated) -> Result<(Point, usize), String> {
    let mut flat = Vec::new();
    for (model, point, level, f) in &e.rows {
        if *model != ResistorModel::Flat {
            continue;
        }
        let index = dac_buffer::levels(point.vdd)
            .iter()
            .position(|l| (l - level).abs() < 1e-9)
            .ok_or_else(|| format!("{}: output {level} V is not one of the levels", point.label()))?;
        flat.push(((point.clone(), index), f.supply_a));
    }
    let (hot, _) = tables::worst(&flat, Worst::Greatest).map_err(|e| e.to_string())?;
    Ok(hot)
}

pub fn predict(s: &Sizing, kit: &Kit, tt: &Point, hot: &(Point, usize)) -> Result<Predicted, String> {
    let env = Env::new(kit, tt.clone())?;
    let f = dac_buffer::figures(s, &env, ResistorModel::Flat, 1, &mut State::new())?;
    let hot_env = Env::new(kit, hot.0.clone())?;
    let h = dac_buffer::figures(s, &hot_env, ResistorModel::Flat, hot.1, &mut State::new())?;
    Ok(Predicted { input_gm_s: f.gm_in, open_loop_gain_vv: 10f64.powf(f.gain_db / 20.0), ugb_hz: f.ugb_hz, supply_a: h.supply_a })
}

// Least current, and among candidates within 2% of it the widest phase
// margin; the first of equal values wins. Figures are (current, margin).
pub const CURRENT_SPREAD: f64 = 0.02;

pub fn choose(figures: &[(f64, f64)]) -> Result<Option<usize>, String> {
    if figures.is_empty() {
        return Ok(None);
    }
    let currents: Vec<(usize, f64)> = figures.iter().map(|f| f.0).enumerate().collect();
    let (_, least) = tables::worst(&currents, Worst::Least).map_err(|e| e.to_string())?;
    let near: Vec<(usize, f64)> = figures.iter().enumerate().filter(|(_, f)| f.0 <= (1.0 + CURRENT_SPREAD) * least).map(|(i, f)| (i, f.1)).collect();
    let (index, _) = tables::worst(&near, Worst::Greatest).map_err(|e| e.to_string())?;
    Ok(Some(index))
}

pub fn search(design: &Design, limits: &Limits, limits_file: &Path, kit: &Kit) -> Result<Outcome, String> {
    let req = requirements(design, limits, limits_file)?;
    let all = points(limits, limits_file)?;
    let tt = typical_point(limits, &all, limits_file)?;
    let tt_env = Env::new(kit, tt.clone())?;
    let slowest = SlowPoints { kit, points: all.clone() };
    let aims = Aims { ugb_hz: req.ugb_hz, psrr_db: req.psrr_db };

    let all_knobs = candidates(design);
    let tried = all_knobs.len();
    let workers = thread::available_parallelism().map_or(1, |n| n.get());
    let results = pool::spread(&all_knobs, workers, |knobs| {
        let sizing = dac_buffer::build(knobs, design, &tt_env, &slowest, &aims)?;
        evaluate(sizing, kit, &all, &tt, &req)
    });
    let mut evaluated = Vec::new();
    let mut failures = Vec::new();
    for result in results {
        match result {
            Ok(e) => evaluated.push(e),
            Err(e) => failures.push(e),
        }
    }
    if evaluated.is_empty() {
        return Err(format!("no candidate could be evaluated: {}", failures.first().cloned().unwrap_or_default()));
    }

    let table = candidate_table(&evaluated);
    if std::env::var_os("KUDZU_SIZER_TABLE").is_some() {
        eprint!("{table}");
    }
    let feasible: Vec<&Evaluated> = evaluated.iter().filter(|e| e.misses.is_empty()).collect();
    let count = feasible.len();
    let settled = |e: &&Evaluated| e.worst.pm_deg.1 <= req.pm_aim[1] && e.worst.pm_deg.1 >= req.pm_aim[0];
    let pool: Vec<&Evaluated> = if feasible.iter().any(settled) { feasible.iter().copied().filter(settled).collect() } else { feasible };
    let figures: Vec<(f64, f64)> = pool.iter().map(|e| (e.worst.supply_a.1, e.worst.pm_deg.1)).collect();
    let best = choose(&figures)?
        .map(|index| pool[index])
        .ok_or_else(|| {
            let closest = evaluated.iter().min_by_key(|e| e.misses.len()).unwrap();
            format!(
                "no candidate meets every binding row of {}; the closest of {tried} misses {}",
                limits_file.display(),
                closest.misses.join("; ")
            )
        })?;
    let chosen = Evaluated { sizing: best.sizing.clone(), worst: best.worst.clone(), misses: Vec::new(), rows: best.rows.clone() };
    let hot = hot_point(&chosen)?;
    let predicted = predict(&chosen.sizing, kit, &tt, &hot)?;
    Ok(Outcome { chosen, table, predicted, tt, hot, tried, feasible: count, failures })
}

// ----------------------------------------------------------------------------
// Reports
// ----------------------------------------------------------------------------

// every evaluated candidate with its worst figures
pub fn candidate_table(all: &[Evaluated]) -> String {
    let mut text = String::new();
    writeln!(text, "tail top stack Lc  gmid Lo  scale fs  ab  ccp_pF ccn_pF  gain   ugb_MHz pm    gm    psrr  supply_uA swing  misses").unwrap();
    for e in all {
        let k = &e.sizing.knobs;
        let w = &e.worst;
        let c = &e.sizing.capacitors;
        writeln!(
            text,
            "{:4} {:3} {:5} {:3} {:4} {:3} {:5.2} {:3.1} {:3.1} {:6.3} {:6.3} {:6.1} {:7.2} {:5.1} {:5.1} {:5.1} {:9.1} {:5.1}  {}",
            k.tail_units,
            k.top_units,
            k.stack_units,
            k.l_cascode,
            k.cascode_gm_id,
            k.l_output,
            k.output_scale,
            k.floating_scale,
            k.class_ab_share,
            c[0].farads * 1e12,
            c[1].farads * 1e12,
            w.gain_db.1,
            w.ugb_hz.1 / 1e6,
            w.pm_deg.1,
            w.gm_db.1,
            w.psrr_db.1,
            w.supply_a.1 * 1e6,
            w.swing_gain_db.1,
            e.misses.len()
        )
        .unwrap();
    }
    text
}

pub fn report(o: &Outcome) -> String {
    let w = &o.chosen.worst;
    let k = &o.chosen.sizing.knobs;
    let (sigma_p, sigma_n) = dac_buffer::loop_sigmas(&o.chosen.sizing);
    let mut text = String::new();
    writeln!(text, "# Sizing report of dac_buffer, written by `kudzu-sizer size`").unwrap();
    writeln!(text, "candidates {}, meeting every binding row {}, failed to solve {}", o.tried, o.feasible, o.failures.len()).unwrap();
    writeln!(
        text,
        "chosen: unit {:.1} uA, tail {} units, cascodes {} units, stack {} units, iq aim {:.0} uA, L source {} um, L cascode {} um, L output {} um",
        k.unit_a * 1e6,
        k.tail_units,
        k.top_units,
        k.stack_units,
        k.iq_aim * 1e6,
        k.l_source,
        k.l_cascode,
        k.l_output
    )
    .unwrap();
    for c in &o.chosen.sizing.capacitors {
        writeln!(text, "  {} {:.3} pF", c.name, c.farads * 1e12).unwrap();
    }
    writeln!(text, "worst predicted figures over every point, output level and resistor model:").unwrap();
    writeln!(text, "  open_loop_gain       {:8.1} dB   at {}", w.gain_db.1, w.gain_db.0).unwrap();
    writeln!(text, "  unity_gain_bandwidth {:8.2} MHz  at {}", w.ugb_hz.1 / 1e6, w.ugb_hz.0).unwrap();
    writeln!(text, "  phase_margin         {:8.1} deg  at {}", w.pm_deg.1, w.pm_deg.0).unwrap();
    writeln!(text, "  gain_margin          {:8.1} dB   at {}", w.gm_db.1, w.gm_db.0).unwrap();
    writeln!(text, "  psrr_10k             {:8.1} dB   at {}", w.psrr_db.1, w.psrr_db.0).unwrap();
    writeln!(text, "  quiescent_current    {:8.1} uA   at {} (3 sigma loop mismatch)", w.supply_a.1 * 1e6, w.supply_a.0).unwrap();
    writeln!(text, "  loop gain at 0.15 V from a rail {:8.1} dB at {}", w.swing_gain_db.1, w.swing_gain_db.0).unwrap();
    writeln!(text, "  input gm at {}, VDD/2 {:.1} uS", o.tt.label(), w.input_gm_tt * 1e6).unwrap();
    writeln!(text, "  class-AB loop VGS sigma {:.2} mV (PMOS), {:.2} mV (NMOS)", sigma_p * 1e3, sigma_n * 1e3).unwrap();
    writeln!(text, "\nevery candidate, worst over all points, levels and resistor models:").unwrap();
    text.push_str(&o.table);
    text
}

fn spread_word(spread: Spread) -> &'static str {
    match spread {
        Spread::Low => "low",
        Spread::Typical => "nom",
        Spread::High => "high",
    }
}

fn corner_toml(point: &Point) -> String {
    format!(
        "{{ process = \"{}\", res = \"{}\", cap = \"{}\", temp = {}, vdd = {} }}",
        point.process,
        spread_word(point.res),
        spread_word(point.cap),
        point.temp,
        point.vdd
    )
}

pub fn predicted_toml(p: &Predicted, tt: &Point, hot: &(Point, usize)) -> String {
    format!(
        "# Predictions of `kudzu-sizer size`: gm, gain and UGB with the output at VDD/2 at\n\
         # the typical corner, and the supply current at the point and level of its\n\
         # greatest value, load returned to the output\n\
         input_gm_s        = {:.6e}\n\
         open_loop_gain_vv = {:.6e}\n\
         ugb_hz            = {:.6e}\n\
         supply_a          = {:.6e}\n\
         typical           = {}\n\
         supply_corner     = {}\n\
         supply_level      = {}\n",
        p.input_gm_s,
        p.open_loop_gain_vv,
        p.ugb_hz,
        p.supply_a,
        corner_toml(tt),
        corner_toml(&hot.0),
        hot.1
    )
}

// the model's figures of the chosen sizing at every point and level
pub fn model_points(e: &Evaluated) -> String {
    let mut text = String::from("resistors,process,temp,vdd,level,gain_db,ugb_hz,pm_deg,gm_db,psrr_10k_db,psrr_1m_db,supply_ua,iq_ua,input_gm_us\n");
    for (model, point, level, f) in &e.rows {
        writeln!(
            text,
            "{},{},{},{},{:.2},{:.2},{:.4e},{:.2},{:.2},{:.2},{:.2},{:.2},{:.2},{:.2}",
            if *model == ResistorModel::Flat { "flat" } else { "kit" },
            point.process,
            point.temp,
            point.vdd,
            level,
            f.gain_db,
            f.ugb_hz,
            f.pm_deg,
            f.gm_db,
            f.psrr_10k_db,
            f.psrr_1m_db,
            f.supply_a * 1e6,
            f.iq_a * 1e6,
            f.gm_in * 1e6
        )
        .unwrap();
    }
    text
}

// ----------------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------------

pub const OUTPUTS: [&str; 5] = ["sizes.toml", "predicted.toml", "dac_buffer.spice", "sizing_report.txt", "model_points.csv"];
pub const KIND: &str = "analog";

// Every output is built in memory and written beside its old copy before any
// is renamed into place, so a failed run leaves the previous outputs as they were.
pub fn run(design_file: &Path, limits_file: &Path, tables_dir: &Path, out: &Path) -> Result<String, String> {
    let design = Design::load(design_file).map_err(|e| e.to_string())?;
    let limits = Limits::load_served(limits_file, kit::KIT, KIND)?;
    let nfet = TableSet::load(tables_dir, kit::Polarity::N.short_name()).map_err(|e| e.to_string())?;
    let pfet = TableSet::load(tables_dir, kit::Polarity::P.short_name()).map_err(|e| e.to_string())?;
    let kit = Kit { nfet: &nfet, pfet: &pfet };
    let outcome = search(&design, &limits, limits_file, &kit)?;

    let texts = [
        dac_buffer::sizes_toml(&outcome.chosen.sizing),
        predicted_toml(&outcome.predicted, &outcome.tt, &outcome.hot),
        dac_buffer::netlist(&outcome.chosen.sizing),
        report(&outcome),
        model_points(&outcome.chosen),
    ];
    let files: Vec<(String, &str)> = OUTPUTS.iter().map(|n| n.to_string()).zip(texts.iter().map(String::as_str)).collect();
    publish::files(out, &files)?;
    Ok(texts[3].clone())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn engineering_keeps_small_and_large_values() {
        assert_eq!(engineering(13.31e6, "Hz"), "13.31 MHz");
        assert_eq!(engineering(3.45, "Hz"), "3.450 Hz");
        assert_eq!(engineering(180e-6, "A"), "180.0 uA");
        assert_eq!(engineering(999.9e-9, "S"), "999.9 nS");
        assert_eq!(engineering(0.0, "Hz"), "0 Hz");
    }

    #[test]
    fn points_come_from_the_limits_file() {
        let path = Path::new("signoff/dac_buffer.limits.toml");
        let limits = Limits::load(path).unwrap();
        let all = points(&limits, path).unwrap();
        assert_eq!(all.len(), 27);
        let ss = all.iter().find(|p| p.process == "ss").unwrap();
        assert_eq!((ss.res, ss.cap), (Spread::High, Spread::High));
        let ff = all.iter().find(|p| p.process == "ff").unwrap();
        assert_eq!((ff.res, ff.cap), (Spread::Low, Spread::Low));
        let tt = typical_point(&limits, &all, path).unwrap();
        assert_eq!((tt.temp, tt.vdd, tt.res), (27, 3.3, Spread::Typical));
    }

    #[test]
    fn choice_takes_the_widest_margin_near_the_least_current() {
        // just inside and just past 2% of the least current, in both orders
        assert_eq!(choose(&[(100.0, 56.0), (101.9, 60.0)]).unwrap(), Some(1));
        assert_eq!(choose(&[(101.9, 60.0), (100.0, 56.0)]).unwrap(), Some(0));
        assert_eq!(choose(&[(100.0, 56.0), (102.1, 60.0)]).unwrap(), Some(0));
        assert_eq!(choose(&[(102.1, 60.0), (100.0, 56.0)]).unwrap(), Some(1));
        // equal figures: the first wins
        assert_eq!(choose(&[(100.0, 58.0), (100.0, 58.0)]).unwrap(), Some(0));
        assert_eq!(choose(&[]).unwrap(), None);
        assert!(choose(&[(f64::NAN, 58.0)]).is_err());
        assert!(choose(&[(100.0, f64::NAN)]).is_err());
    }

    fn figures(supply_a: f64) -> Figures {
        Figures { gain_db: 0.0, ugb_hz: 0.0, pm_deg: 0.0, gm_db: 0.0, psrr_10k_db: 0.0, psrr_1m_db: 0.0, gm_in: 0.0, supply_a, iq_a: 0.0, output_gm_id: 0.0 }
    }

    fn evaluated(rows: Vec<(ResistorModel, Point, f64, Figures)>) -> Evaluated {
        let worst = Worsts {
            gain_db: (String::new(), 0.0),
            ugb_hz: (String::new(), 0.0),
            pm_deg: (String::new(), 0.0),
            gm_db: (String::new(), 0.0),
            psrr_db: (String::new(), 0.0),
            supply_a: (String::new(), 0.0),
            swing_gain_db: (String::new(), 0.0),
            input_gm_tt: 0.0,
            loop_sigma_v: 0.0,
            window: Vec::new(),
        };
        let sizing = crate::blocks::dac_buffer::Sizing {
            knobs: crate::blocks::dac_buffer::Knobs {
                unit_a: 0.0,
                tail_units: 0,
                top_units: 0,
                stack_units: 0,
                l_source: 0.0,
                l_cascode: 0.0,
                l_output: 0.0,
                output_scale: 0.0,
                floating_scale: 0.0,
                class_ab_share: 0.0,
                cascode_gm_id: 0.0,
                iq_aim: 0.0,
            },
            finger_width: 6.0,
            parts: Vec::new(),
            resistors: Vec::new(),
            capacitors: Vec::new(),
            load_farads: 0.0,
            load_ohms: 0.0,
            body_factors: [0.0; 2],
        };
        Evaluated { sizing, worst, misses: Vec::new(), rows }
    }

    #[test]
    fn hot_point_is_the_greatest_flat_current_in_either_order() {
        let cold = Point::new("ff", -40, 3.6);
        let hot = Point::new("ff", 125, 3.6);
        let rows = vec![
            (ResistorModel::Flat, cold.clone(), 3.3, figures(169e-6)),
            (ResistorModel::Flat, hot.clone(), 1.8, figures(150e-6)),
            // a greater current under the kit's resistor model is not the point checked
            (ResistorModel::Kit, hot.clone(), 3.3, figures(180e-6)),
        ];
        assert_eq!(hot_point(&evaluated(rows.clone())).unwrap(), (cold.clone(), 2));
        let mut reversed = rows.clone();
        reversed.reverse();
        assert_eq!(hot_point(&evaluated(reversed)).unwrap(), (cold.clone(), 2));
        let off_level = vec![(ResistorModel::Flat, cold.clone(), 2.0, figures(169e-6))];
        assert!(hot_point(&evaluated(off_level)).unwrap_err().contains("not one of the levels"));
        assert!(hot_point(&evaluated(Vec::new())).is_err());
    }

    #[test]
    fn mismatch_raises_the_current_by_the_output_share() {
        let f = Figures { gain_db: 0.0, ugb_hz: 0.0, pm_deg: 0.0, gm_db: 0.0, psrr_10k_db: 0.0, psrr_1m_db: 0.0, gm_in: 0.0, supply_a: 100e-6, iq_a: 40e-6, output_gm_id: 20.0 };
        // 3 sigma of 1 mV at gm/ID = 20 is 6% of the output current, 2.47 uA
        let with = supply_with_mismatch(&f, 1e-3);
        assert!((with - 100e-6 - 40e-6 * (0.06f64).exp_m1()).abs() < 1e-12, "{with}");
        assert!(supply_with_mismatch(&f, 2e-3) > with);
    }
}
