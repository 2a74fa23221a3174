// ----------------------------------------------------------------------------
// prediction.rs    sizer predictions against ngspice
// ----------------------------------------------------------------------------

use serde::Deserialize;
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::process::Command;

pub const TOLERANCE: f64 = 0.20;
pub const SUPPLY_TOLERANCE: f64 = 0.10;

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Predicted {
    pub input_gm_s: f64,
    pub open_loop_gain_vv: f64,
    pub ugb_hz: f64,
    pub supply_a: f64,
}

// the predictions with the corners they were made at
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct PredictedFile {
    #[serde(flatten)]
    pub figures: Predicted,
    pub typical: Corner,
    pub supply_corner: Corner,
    pub supply_level: usize,
}

pub fn read_predicted(path: &Path) -> Result<PredictedFile, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: cannot read: {e}", path.display()))?;
    let file: PredictedFile = toml::from_str(&text).map_err(|e| format!("{}: {}", path.display(), e.message()))?;
    if file.supply_level > 2 {
        return Err(format!("{}: supply_level {} is not a level of the supply bench", path.display(), file.supply_level));
    }
    let p = &file.figures;
    for (key, value) in [("input_gm_s", p.input_gm_s), ("open_loop_gain_vv", p.open_loop_gain_vv), ("ugb_hz", p.ugb_hz), ("supply_a", p.supply_a)] {
        if !(value.is_finite() && value > 0.0) {
            return Err(format!("{}: {key} = {value} is not a positive number", path.display()));
        }
    }
    Ok(file)
}

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------

// error of the prediction, as a share of the simulated value
pub fn error(predicted: f64, simulated: f64) -> Result<f64, String> {
    if !(simulated.is_finite() && simulated > 0.0 && predicted.is_finite()) {
        return Err(format!("cannot compare {predicted} with a simulated {simulated}"));
    }
    Ok((predicted - simulated) / simulated)
}

pub fn within(predicted: f64, simulated: f64, tolerance: f64) -> Result<bool, String> {
    Ok(error(predicted, simulated)?.abs() <= tolerance)
}

pub fn table(predicted: &Predicted, simulated: &Predicted) -> Result<(String, bool), String> {
    let rows = [
        ("input_gm_s", predicted.input_gm_s, simulated.input_gm_s, TOLERANCE),
        ("open_loop_gain_vv", predicted.open_loop_gain_vv, simulated.open_loop_gain_vv, TOLERANCE),
        ("ugb_hz", predicted.ugb_hz, simulated.ugb_hz, TOLERANCE),
        ("supply_a", predicted.supply_a, simulated.supply_a, SUPPLY_TOLERANCE),
    ];
    let mut text = String::new();
    let mut all = true;
    writeln!(text, "{:<18} {:>12} {:>12} {:>8}", "figure", "predicted", "simulated", "error").unwrap();
    for (name, p, s, tolerance) in rows {
        let e = error(p, s)?;
        let ok = e.abs() <= tolerance;
        all &= ok;
        writeln!(text, "{name:<18} {p:>12.4e} {s:>12.4e} {:>7.1}%  {}", 100.0 * e, if ok { "within" } else { "outside" }).unwrap();
    }
    Ok((text, all))
}

// ----------------------------------------------------------------------------
// Simulation
// ----------------------------------------------------------------------------

// Every value printed under a name, in order
pub fn printed(log: &str, name: &str) -> Vec<f64> {
    log.lines()
        .filter_map(|line| {
            let (key, value) = line.split_once('=')?;
            if key.trim() != name {
                return None;
            }
            value.split_whitespace().next()?.parse::<f64>().ok()
        })
        .collect()
}

// Lines that mark a failed ngspice run, at the start of a line or within it
const ERROR_STARTS: [&str; 2] = ["error", "fatal"];
const ERROR_WORDS: [&str; 11] = [
    "simulation(s) aborted",
    "interrupted due to error",
    "timestep too small",
    "no such command",
    "no such vector",
    "undefined parameter",
    "unable to open",
    "too few parameters",
    "too many parameters",
    "syntax error",
    "pperror",
];

pub fn ngspice_errors(log: &str) -> Vec<String> {
    log.lines()
        .filter(|line| {
            let line = line.trim().to_lowercase();
            ERROR_STARTS.iter().any(|word| line.starts_with(word)) || ERROR_WORDS.iter().any(|word| line.contains(word))
        })
        .map(|line| line.trim().to_string())
        .collect()
}

// A bench without its title line, its own models and includes and its own
// supply, as signoff takes it
pub fn bench_body(text: &str) -> String {
    text.lines()
        .skip(1)
        .filter(|line| {
            let word = line.trim_start().to_lowercase();
            let supply = word.strip_prefix(".param").map(|rest| rest.trim_start().split(|c: char| c == '=' || c.is_whitespace()).next() == Some("vdd")).unwrap_or(false);
            !word.starts_with(".lib") && !word.starts_with(".inc") && !supply
        })
        .collect::<Vec<_>>()
        .join("\n")
}

// One corner of the kit, as a limits file names it
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub process: String,
    pub res: String,
    pub cap: String,
    pub temp: f64,
    pub vdd: f64,
}

impl Corner {
    pub fn typical() -> Corner {
        Corner { process: "tt".into(), res: "nom".into(), cap: "nom".into(), temp: 27.0, vdd: 3.3 }
    }

    pub fn label(&self) -> String {
        format!("{}, {} C, {} V", self.process, self.temp, self.vdd)
    }
}

// The kit's parameter and model files for a corner, as signoff composes them
pub fn header(kit: &Path, corner: &Corner) -> String {
    let root = kit.join("sky130A/libs.tech/combined");
    let rescap = |word: &str| if word == "nom" { "typical".to_string() } else { word.to_string() };
    let mut lines = vec![
        ".param MC_MM_SWITCH=0".to_string(),
        ".param MC_PR_SWITCH=0".to_string(),
        ".param corner_factor=1".to_string(),
        ".param process_mc_factor=1".to_string(),
        ".param mismatch_factor=1".to_string(),
    ];
    for part in [format!("fet_{}", corner.process), format!("res_{}", corner.res), format!("cap_{}", corner.cap)] {
        lines.push(format!(".include \"{}/continuous/parameters_{part}.spice\"", root.display()));
    }
    for model in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"] {
        lines.push(format!(".include \"{}/continuous/models_{model}.spice\"", root.display()));
    }
    lines.push(format!(".include \"{}/corners/{}.spice\"", root.display(), corner.process));
    lines.push(format!(".include \"{}/corners/{}/specialized_cells.spice\"", root.display(), corner.process));
    for suffix in ["", "__lin"] {
        lines.push(format!(".include \"{}/rescap/res_{}__cap_{}{suffix}.spice\"", root.display(), rescap(&corner.res), rescap(&corner.cap)));
    }
    lines.push(format!(".temp {}", corner.temp));
    lines.push(format!(".param vdd={}", corner.vdd));
    lines.join("\n")
}

fn ngspice(folder: &Path, deck: &Path, netlist: &Path, corner: &Corner) -> Result<String, String> {
    let kit = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let source = std::fs::read_to_string(deck).map_err(|e| format!("{}: {e}", deck.display()))?;
    let netlist = netlist.canonicalize().map_err(|e| format!("{}: {e}", netlist.display()))?;
    let text = format!(
        "* {} at {}\n{}\n.include \"{}\"\n{}\n",
        deck.display(),
        corner.label(),
        header(Path::new(&kit), corner),
        netlist.display(),
        bench_body(&source)
    );
    std::fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    std::fs::write(folder.join(".spiceinit"), "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n").map_err(|e| e.to_string())?;
    let name = format!("{}_{}.sp", deck.file_stem().unwrap().to_string_lossy(), corner.process);
    std::fs::write(folder.join(&name), text).map_err(|e| e.to_string())?;
    let output = Command::new("ngspice")
        .args(["-b", &name])
        .current_dir(folder)
        .output()
        .map_err(|e| format!("cannot start ngspice: {e}"))?;
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(folder.join(format!("{name}.log")), &log).map_err(|e| e.to_string())?;
    let errors = ngspice_errors(&log);
    if !output.status.success() || !errors.is_empty() {
        let first = errors.first().map(String::as_str).unwrap_or("non-zero exit");
        return Err(format!("ngspice failed on {}: {first}", deck.display()));
    }
    Ok(log)
}

pub struct Decks {
    pub loop_deck: PathBuf,
    pub op_deck: PathBuf,
    pub supply_deck: PathBuf,
}

// Gain and UGB at the second of the loop bench's levels (VDD/2) at the typical
// corner, and the supply current at one level of the supply bench at another
pub fn simulate(netlist: &Path, decks: &Decks, folder: &Path, typical: &Corner, hot: &Corner, hot_level: usize) -> Result<Predicted, String> {
    let op = ngspice(folder, &decks.op_deck, netlist, typical)?;
    let gm = printed(&op, "input_gm_s");
    let loop_log = ngspice(folder, &decks.loop_deck, netlist, typical)?;
    let gain = printed(&loop_log, "gain_db");
    let ugb = printed(&loop_log, "ugb_hz");
    let supply_log = ngspice(folder, &decks.supply_deck, netlist, hot)?;
    let supply = printed(&supply_log, "iq_ua");
    let pick = |values: &[f64], name: &str, index: usize| {
        values.get(index).copied().ok_or_else(|| format!("ngspice printed {} values of {name}, the check needs {}", values.len(), index + 1))
    };
    Ok(Predicted {
        input_gm_s: pick(&gm, "input_gm_s", 0)?,
        open_loop_gain_vv: 10f64.powf(pick(&gain, "gain_db", 1)? / 20.0),
        ugb_hz: pick(&ugb, "ugb_hz", 1)?,
        supply_a: pick(&supply, "iq_ua", hot_level)? * 1e-6,
    })
}

pub fn run(folder: &Path, decks: &Decks) -> Result<(String, bool), String> {
    let file = read_predicted(&folder.join("predicted.toml"))?;
    let simulated = simulate(&folder.join("dac_buffer.spice"), decks, &folder.join("prediction"), &file.typical, &file.supply_corner, file.supply_level)?;
    let (text, all) = table(&file.figures, &simulated)?;
    Ok((format!("typical corner {}; supply current at {}, level {} of the supply bench\n{text}", file.typical.label(), file.supply_corner.label(), file.supply_level), all))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn just_inside_and_just_outside_both_ways() {
        for (factor, inside) in [(1.19, true), (1.21, false), (0.81, true), (0.79, false)] {
            assert_eq!(within(100.0 * factor, 100.0, TOLERANCE).unwrap(), inside, "{factor}");
        }
        for (factor, inside) in [(1.09, true), (1.11, false), (0.91, true), (0.89, false)] {
            assert_eq!(within(100.0 * factor, 100.0, SUPPLY_TOLERANCE).unwrap(), inside, "{factor}");
        }
    }

    #[test]
    fn table_says_outside() {
        let p = Predicted { input_gm_s: 1.21e-4, open_loop_gain_vv: 1e5, ugb_hz: 5e6, supply_a: 150e-6 };
        let s = Predicted { input_gm_s: 1.0e-4, open_loop_gain_vv: 1e5, ugb_hz: 5e6, supply_a: 150e-6 };
        let (text, all) = table(&p, &s).unwrap();
        assert!(!all && text.contains("outside"), "{text}");
        let (text, all) = table(&s, &s).unwrap();
        assert!(all && !text.contains("outside"), "{text}");
        // 11% on the supply current is outside, though 11% on the gm is not
        let current = Predicted { supply_a: 166.5e-6, input_gm_s: 1.11e-4, ..s.clone() };
        let (text, all) = table(&current, &s).unwrap();
        assert!(!all && text.lines().filter(|l| l.contains("outside")).count() == 1 && text.contains("supply_a"), "{text}");
    }

    #[test]
    fn bad_values_cannot_be_compared() {
        assert!(error(1.0, 0.0).is_err());
        assert!(error(f64::NAN, 1.0).is_err());
        assert!(error(1.0, -2.0).is_err());
    }

    #[test]
    fn error_lines_are_found() {
        assert_eq!(ngspice_errors("note: fine\nError: no such vector v(x)\n").len(), 1);
        assert_eq!(ngspice_errors("doAnalyses: TRAN:  Timestep too small\n").len(), 1);
        assert!(ngspice_errors("gain_db = 1.0e+02\n").is_empty());
    }

    #[test]
    fn bench_body_drops_title_models_and_includes() {
        let body = bench_body("* title\n.lib \"x\" tt\n.include y\n.param vdd = 3.3\n.param vddio = 1\nvsup vdd 0 {vdd}\n  .LIB z\n");
        assert_eq!(body, ".param vddio = 1\nvsup vdd 0 {vdd}");
    }

    #[test]
    fn printed_values_in_order() {
        let log = "gain_db             =  1.0e+02\nugb_hz = 5e6\ngain_db = 9.5e1\nnoise\ngain_db = x\n";
        assert_eq!(printed(log, "gain_db"), vec![100.0, 95.0]);
        assert_eq!(printed(log, "pm_deg"), Vec::<f64>::new());
    }

    #[test]
    fn missing_and_garbled_predictions_fail() {
        let folder = std::env::temp_dir().join(format!("kudzu_prediction_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let missing = read_predicted(&folder.join("absent.toml")).unwrap_err();
        assert!(missing.contains("absent.toml"), "{missing}");
        let garbled = folder.join("garbled.toml");
        std::fs::write(&garbled, "input_gm_s = 1.2e-4\nopen_loop_gain_vv = [\n").unwrap();
        assert!(read_predicted(&garbled).unwrap_err().contains("garbled.toml"));

        let corners = "typical = { process = \"tt\", res = \"nom\", cap = \"nom\", temp = 27, vdd = 3.3 }\n\
                       supply_corner = { process = \"ff\", res = \"low\", cap = \"low\", temp = -40, vdd = 3.6 }\n";
        let good = folder.join("good.toml");
        std::fs::write(&good, format!("input_gm_s = 1.2e-4\nopen_loop_gain_vv = 1e5\nugb_hz = 5e6\nsupply_a = 1.5e-4\n{corners}supply_level = 2\n")).unwrap();
        let file = read_predicted(&good).unwrap();
        assert_eq!((file.supply_corner.process.as_str(), file.supply_corner.temp, file.supply_level), ("ff", -40.0, 2));
        let negative = folder.join("negative.toml");
        std::fs::write(&negative, format!("input_gm_s = -1.2e-4\nopen_loop_gain_vv = 1e5\nugb_hz = 5e6\nsupply_a = 1.5e-4\n{corners}supply_level = 2\n")).unwrap();
        assert!(read_predicted(&negative).unwrap_err().contains("input_gm_s"));
        let no_supply = folder.join("no_supply.toml");
        std::fs::write(&no_supply, format!("input_gm_s = 1.2e-4\nopen_loop_gain_vv = 1e5\nugb_hz = 5e6\n{corners}supply_level = 2\n")).unwrap();
        assert!(read_predicted(&no_supply).unwrap_err().contains("supply_a"));
        let short = folder.join("short.toml");
        std::fs::write(&short, format!("input_gm_s = 1.2e-4\nugb_hz = 5e6\nsupply_a = 1.5e-4\n{corners}supply_level = 2\n")).unwrap();
        assert!(read_predicted(&short).unwrap_err().contains("open_loop_gain_vv"));
        let no_corner = folder.join("no_corner.toml");
        std::fs::write(&no_corner, "input_gm_s = 1.2e-4\nopen_loop_gain_vv = 1e5\nugb_hz = 5e6\nsupply_a = 1.5e-4\nsupply_level = 2\n").unwrap();
        assert!(read_predicted(&no_corner).unwrap_err().contains("typical"));
        let no_level = folder.join("no_level.toml");
        std::fs::write(&no_level, format!("input_gm_s = 1.2e-4\nopen_loop_gain_vv = 1e5\nugb_hz = 5e6\nsupply_a = 1.5e-4\n{corners}supply_level = 3\n")).unwrap();
        assert!(read_predicted(&no_level).unwrap_err().contains("supply_level"));
    }
}
