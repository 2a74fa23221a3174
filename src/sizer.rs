// ----------------------------------------------------------------------------
// sizer.rs         corner search of the buffer sizing
// ----------------------------------------------------------------------------

use std::fmt::Write;
use std::path::Path;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::thread;

use crate::buffer::{self, Knobs, Sizing};
use crate::design::Design;
use crate::model::{Env, Kit, Point};
use crate::publish;
use crate::sky130;
use crate::spec::Limits;
use crate::tables::{self, TableSet, Worst};

// ----------------------------------------------------------------------------
// Requirements
// ----------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct Requirements {
    pub gain_db: f64,
    pub ugb_hz: f64,
    pub pm_deg: f64,
    pub pm_aim: [f64; 2],
    pub supply_a: f64,
    pub input_gm_s: f64,
    pub swing_v: f64,
}

pub fn requirements(design: &Design, limits: &Limits, file: &Path) -> Result<Requirements, String> {
    let m = &design.margins;
    Ok(Requirements {
        gain_db: limits.bound("open_loop_gain", file)? + m.gain_db,
        ugb_hz: limits.bound("unity_gain_bandwidth", file)? * (1.0 + m.ugb_pct / 100.0),
        pm_deg: limits.bound("phase_margin", file)?,
        pm_aim: m.phase_margin_deg,
        supply_a: limits.bound("quiescent_current", file)? * 1e-6 * (1.0 - m.quiescent_pct / 100.0),
        input_gm_s: m.input_gm_us * 1e-6,
        swing_v: limits.bound("swing_low", file)?.min(limits.bound("swing_high", file)?),
    })
}

// ----------------------------------------------------------------------------
// Points and candidates
// ----------------------------------------------------------------------------

pub fn points(limits: &Limits) -> Vec<Point> {
    let mut all = Vec::new();
    for process in tables::PROCESSES {
        for temp in tables::TEMPERATURES {
            for vdd in limits.supplies() {
                all.push(Point { process: process.into(), temp, vdd });
            }
        }
    }
    all
}

pub fn candidates(design: &Design) -> Vec<Knobs> {
    let grid = &design.lengths.grid_um;
    let pick = |wanted: &[f64]| -> Vec<f64> { wanted.iter().copied().filter(|l| grid.iter().any(|g| (g - l).abs() < 1e-9)).collect() };
    let mut all = Vec::new();
    for unit_a in [1.5e-6, 2.0e-6] {
        for tail_units in [8, 12] {
            for stack_fingers in [2, 3, 4, 5] {
                for l_source in pick(&[2.0, 4.0]) {
                    for l_cascode in pick(&[0.5, 1.0, 2.0]) {
                        all.push(Knobs { unit_a, tail_units, stack_fingers, l_source, l_cascode });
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
    pub supply_a: (String, f64),
    pub pm_fast: f64,
    pub input_gm_tt: f64,
    pub window: Vec<String>,
}

pub struct Evaluated {
    pub sizing: Sizing,
    pub worst: Worsts,
    pub misses: Vec<String>,
}

fn levels(vdd: f64) -> [f64; 3] {
    [0.3, vdd / 2.0, vdd - 0.3]
}

pub fn evaluate(sizing: Sizing, kit: &Kit, all: &[Point], req: &Requirements) -> Result<Evaluated, String> {
    let (mut gain, mut ugb, mut pm, mut supply) = (Vec::new(), Vec::new(), Vec::new(), Vec::new());
    let mut window = Vec::new();
    let mut pm_fast = f64::MAX;
    let mut input_gm_tt = 0.0;
    for point in all {
        let env = Env::new(kit, point.clone())?;
        let at_levels = levels(point.vdd);
        for (level, f) in at_levels.into_iter().zip(buffer::figures_at(&sizing, &env, &at_levels)?) {
            let at = format!("{}, output {level:.2} V", point.label());
            gain.push((at.clone(), f.gain_db));
            ugb.push((at.clone(), f.ugb_hz));
            pm.push((at.clone(), f.pm_deg));
            supply.push((at.clone(), f.supply_a));
            if point.process == "ff" && point.temp == -40 {
                pm_fast = pm_fast.min(f.pm_deg);
            }
            if point.process == "tt" && point.temp == 27 && (point.vdd - 3.3).abs() < 1e-9 && level != point.vdd / 2.0 {
                input_gm_tt = if input_gm_tt == 0.0 { f.gm_in } else { f64::min(input_gm_tt, f.gm_in) };
            }
            let (low, vref, high) = f.window;
            if level == point.vdd / 2.0 && !(vref > low + 0.02 && vref < high - 0.02) {
                window.push(format!("{}: switch at {vref:.3} V outside the both-pairs window {low:.3} to {high:.3} V", point.label()));
            }
        }
    }
    let pick = |v: &[(String, f64)], w| tables::worst(v, w).map_err(|e| e.to_string());
    let worst = Worsts {
        gain_db: pick(&gain, Worst::Least)?,
        ugb_hz: pick(&ugb, Worst::Least)?,
        pm_deg: pick(&pm, Worst::Least)?,
        supply_a: pick(&supply, Worst::Greatest)?,
        pm_fast,
        input_gm_tt,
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
        misses.push(format!("phase_margin: {:.1} deg at {}, below {:.1} deg", worst.pm_deg.1, worst.pm_deg.0, req.pm_deg));
    }
    if worst.supply_a.1 > req.supply_a {
        misses.push(format!("quiescent_current: {} at {}, above {} with margin", engineering(worst.supply_a.1, "A"), worst.supply_a.0, engineering(req.supply_a, "A")));
    }
    if worst.input_gm_tt < req.input_gm_s {
        misses.push(format!("input gm: {} at tt, below {}", engineering(worst.input_gm_tt, "S"), engineering(req.input_gm_s, "S")));
    }
    misses.extend(worst.window.iter().map(|w| format!("both-pairs window: {w}")));
    Ok(Evaluated { sizing, worst, misses })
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

impl buffer::Slowest for SlowPoints<'_> {
    fn gm(&self, s: &Sizing) -> Result<f64, String> {
        let mut least = f64::MAX;
        for point in &self.points {
            let env = Env::new(self.kit, point.clone())?;
            let b = buffer::bias(s, &env)?;
            for level in levels(point.vdd) {
                least = least.min(buffer::input(s, &env, &b, level)?.gm);
            }
        }
        Ok(least)
    }

    fn ugb(&self, s: &Sizing) -> Result<f64, String> {
        let mut least = f64::MAX;
        for point in &self.points {
            let env = Env::new(self.kit, point.clone())?;
            for f in buffer::figures_at(s, &env, &levels(point.vdd))? {
                least = least.min(f.ugb_hz);
            }
        }
        Ok(least)
    }
}

// Candidates are handed out one at a time to every core, and the results are
// put back in candidate order, so the choice is that of a serial run.
fn spread<T: Sync, R: Send>(items: &[T], work: impl Fn(&T) -> R + Sync) -> Vec<R> {
    let workers = thread::available_parallelism().map_or(1, |n| n.get()).min(items.len()).max(1);
    let next = AtomicUsize::new(0);
    let mut slots: Vec<Option<R>> = items.iter().map(|_| None).collect();
    thread::scope(|scope| {
        let handles: Vec<_> = (0..workers)
            .map(|_| {
                scope.spawn(|| {
                    let mut done = Vec::new();
                    loop {
                        let index = next.fetch_add(1, Ordering::Relaxed);
                        if index >= items.len() {
                            break done;
                        }
                        done.push((index, work(&items[index])));
                    }
                })
            })
            .collect();
        for handle in handles {
            let done = handle.join().unwrap_or_else(|panic| std::panic::resume_unwind(panic));
            for (index, result) in done {
                slots[index] = Some(result);
            }
        }
    });
    slots.into_iter().map(|slot| slot.expect("every candidate is evaluated")).collect()
}

pub struct Outcome {
    pub chosen: Evaluated,
    pub predicted: buffer::Predicted,
    pub tt: Point,
    pub tried: usize,
    pub feasible: usize,
}

pub fn search(design: &Design, limits: &Limits, limits_file: &Path, kit: &Kit) -> Result<Outcome, String> {
    let req = requirements(design, limits, limits_file)?;
    let all = points(limits);
    let typical = limits
        .corner
        .iter()
        .find(|c| c.process == "tt")
        .ok_or_else(|| format!("{}: no tt corner", limits_file.display()))?;
    let tt = Point { process: "tt".into(), temp: typical.temp.round() as i32, vdd: typical.vdd };
    let tt_env = Env::new(kit, tt.clone())?;

    let slow_points: Vec<Point> = all.iter().filter(|p| p.process != "ff" && p.temp >= 27).cloned().collect();
    let slowest = SlowPoints { kit, points: slow_points };

    let all_knobs = candidates(design);
    let tried = all_knobs.len();
    let results = spread(&all_knobs, |knobs| {
        let sizing = buffer::build(knobs, design, &tt_env, &slowest, req.ugb_hz)?;
        evaluate(sizing, kit, &all, &req)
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

    let feasible: Vec<&Evaluated> = evaluated.iter().filter(|e| e.misses.is_empty()).collect();
    let count = feasible.len();
    let settled = |e: &&Evaluated| e.worst.pm_fast <= req.pm_aim[1] && e.worst.pm_fast >= req.pm_aim[0];
    let pool: Vec<&Evaluated> = if feasible.iter().any(settled) { feasible.iter().copied().filter(settled).collect() } else { feasible };
    let best = pool
        .iter()
        .min_by(|a, b| a.worst.supply_a.1.total_cmp(&b.worst.supply_a.1))
        .copied()
        .ok_or_else(|| {
            let closest = evaluated.iter().min_by_key(|e| e.misses.len()).unwrap();
            format!(
                "no candidate meets every binding row of {}; the closest of {tried} misses {}",
                limits_file.display(),
                closest.misses.join("; ")
            )
        })?;
    let chosen = Evaluated { sizing: best.sizing.clone(), worst: best.worst.clone(), misses: Vec::new() };
    let predicted = buffer::predict(&chosen.sizing, &tt_env)?;
    Ok(Outcome { chosen, predicted, tt, tried, feasible: count })
}

pub fn report(o: &Outcome) -> String {
    let w = &o.chosen.worst;
    let k = &o.chosen.sizing.knobs;
    let mut text = String::new();
    writeln!(text, "# Sizing report of dac_buffer, written by `kudzu-sizer size`").unwrap();
    writeln!(text, "candidates {}, meeting every binding row {}", o.tried, o.feasible).unwrap();
    writeln!(
        text,
        "chosen: unit {:.1} uA, tail {} units, stack {} fingers, L source {} um, L cascode {} um",
        k.unit_a * 1e6,
        k.tail_units,
        k.stack_fingers,
        k.l_source,
        k.l_cascode
    )
    .unwrap();
    writeln!(text, "worst predicted figures over 9 table corners, 3 supplies and 3 output levels:").unwrap();
    writeln!(text, "  open_loop_gain      {:8.1} dB   at {}", w.gain_db.1, w.gain_db.0).unwrap();
    writeln!(text, "  unity_gain_bandwidth{:8.2} MHz  at {}", w.ugb_hz.1 / 1e6, w.ugb_hz.0).unwrap();
    writeln!(text, "  phase_margin        {:8.1} deg  at {}", w.pm_deg.1, w.pm_deg.0).unwrap();
    writeln!(text, "  quiescent_current   {:8.1} uA   at {}", w.supply_a.1 * 1e6, w.supply_a.0).unwrap();
    writeln!(text, "  phase margin at ff, -40 C, least {:.1} deg", w.pm_fast).unwrap();
    writeln!(text, "  input gm at tt, 27 C, 3.3 V, least of the two pairs {:.1} uS", w.input_gm_tt * 1e6).unwrap();
    text
}

// the model's figures of the chosen sizing at every point and level
pub fn model_points(s: &Sizing, kit: &Kit, all: &[Point]) -> Result<String, String> {
    let mut text = String::from("process,temp,vdd,level,gain_db,ugb_hz,pm_deg,supply_ua,input_gm_us\n");
    for point in all {
        let env = Env::new(kit, point.clone())?;
        for level in levels(point.vdd) {
            let f = buffer::figures(s, &env, level)?;
            writeln!(
                text,
                "{},{},{},{:.2},{:.2},{:.4e},{:.2},{:.2},{:.2}",
                point.process, point.temp, point.vdd, level, f.gain_db, f.ugb_hz, f.pm_deg, f.supply_a * 1e6, f.gm_in * 1e6
            )
            .unwrap();
        }
    }
    Ok(text)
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
    let limits = Limits::load_served(limits_file, sky130::KIT, KIND)?;
    let nfet = TableSet::load(tables_dir, "nfet_g5v0d10v5").map_err(|e| e.to_string())?;
    let pfet = TableSet::load(tables_dir, "pfet_g5v0d10v5").map_err(|e| e.to_string())?;
    let kit = Kit { nfet: &nfet, pfet: &pfet };
    let outcome = search(&design, &limits, limits_file, &kit)?;

    let texts = [
        buffer::sizes_toml(&outcome.chosen.sizing),
        buffer::predicted_toml(&outcome.predicted, &outcome.tt),
        buffer::netlist(&outcome.chosen.sizing),
        report(&outcome),
        model_points(&outcome.chosen.sizing, &kit, &points(&limits))?,
    ];
    let files: Vec<(String, &str)> = OUTPUTS.iter().map(|n| n.to_string()).zip(texts.iter().map(String::as_str)).collect();
    publish::files(out, &files)?;
    Ok(texts[3].clone())
}

#[cfg(test)]
mod tests {
    use super::engineering;

    #[test]
    fn engineering_keeps_small_and_large_values() {
        assert_eq!(engineering(13.31e6, "Hz"), "13.31 MHz");
        assert_eq!(engineering(3.45, "Hz"), "3.450 Hz");
        assert_eq!(engineering(180e-6, "A"), "180.0 uA");
        assert_eq!(engineering(999.9e-9, "S"), "999.9 nS");
        assert_eq!(engineering(0.0, "Hz"), "0 Hz");
    }
}
