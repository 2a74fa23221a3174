// ----------------------------------------------------------------------------
// sweep.rs         ngspice table sweeps on a worker pool
// ----------------------------------------------------------------------------

use std::io::{BufRead, BufReader, IsTerminal, Write};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

use crate::gmid::tables::{self, Grid, Quantity, Table, QUANTITIES};
use crate::pool;

pub struct Job {
    pub device: String,
    pub process: String,
    pub temp: i32,
}

impl Job {
    pub fn name(&self) -> String {
        tables::table_name(&self.device, &self.process, self.temp)
    }
}

pub fn every_job() -> Vec<Job> {
    let mut jobs = Vec::new();
    for device in tables::DEVICES {
        for process in tables::PROCESSES {
            for temp in tables::TEMPERATURES {
                jobs.push(Job { device: device.into(), process: process.into(), temp });
            }
        }
    }
    jobs
}

pub fn typical_jobs() -> Vec<Job> {
    tables::DEVICES.iter().map(|d| Job { device: d.to_string(), process: "tt".into(), temp: 27 }).collect()
}

// ----------------------------------------------------------------------------
// Deck
// ----------------------------------------------------------------------------

fn words(values: &[f64]) -> String {
    values.iter().map(|v| format!("{v}")).collect::<Vec<_>>().join(" ")
}

pub fn deck(template: &str, job: &Job, grid: &Grid, kit: &Path, raw: &Path) -> Result<String, String> {
    let pmos = job.device.starts_with('p');
    let (vds_start, vds_stop, vds_step) = grid.vds_range;
    let (_, vgs_stop, vgs_step) = grid.vgs_range;
    let fills = [
        ("{kit}", kit.display().to_string()),
        ("{corner}", job.process.clone()),
        ("{temp}", job.temp.to_string()),
        ("{width}", format!("{}", tables::WIDTH_UM)),
        ("{device}", job.device.clone()),
        ("{lengths}", words(&grid.lengths)),
        ("{vsbs}", words(&grid.vsb)),
        ("{vds_low}", words(&grid.vds_low)),
        ("{vds_start}", format!("{vds_start}")),
        ("{vds_stop}", format!("{vds_stop}")),
        ("{vds_step}", format!("{vds_step}")),
        ("{vgs_stop}", format!("{vgs_stop}")),
        ("{vgs_step}", format!("{vgs_step}")),
        ("{sign}", if pmos { "-".into() } else { String::new() }),
        ("{body}", if pmos { String::new() } else { "-".into() }),
        ("{raw}", raw.display().to_string()),
    ];
    let mut text = template.to_string();
    for (key, value) in fills {
        if !text.contains(key) {
            return Err(format!("the sweep deck has no {key}"));
        }
        text = text.replace(key, &value);
    }
    // the only braces left are ngspice's own expression for the length
    for (start, _) in text.match_indices('{') {
        if !text[start..].starts_with("{length}") {
            let rest: String = text[start..].chars().take(20).collect();
            return Err(format!("the sweep deck has an unfilled field near '{rest}'"));
        }
    }
    Ok(text)
}

// ----------------------------------------------------------------------------
// ngspice raw files
// ----------------------------------------------------------------------------

pub struct Plot {
    pub names: Vec<String>,
    pub points: usize,
    pub values: Vec<f64>,
}

impl Plot {
    pub fn column(&self, pattern: &str) -> Result<usize, String> {
        let found: Vec<usize> = (0..self.names.len()).filter(|i| self.names[*i] == pattern || self.names[*i].contains(pattern)).collect();
        match found.as_slice() {
            [one] => Ok(*one),
            [] => Err(format!("no vector {pattern} in the raw file")),
            _ => Err(format!("vector {pattern} is not unique in the raw file")),
        }
    }

    pub fn get(&self, point: usize, column: usize) -> f64 {
        self.values[point * self.names.len() + column]
    }
}

pub fn read_raw(bytes: &[u8]) -> Result<Vec<Plot>, String> {
    let mut plots = Vec::new();
    let mut position = 0;
    while position < bytes.len() {
        let mut names = Vec::new();
        let (mut variables, mut points, mut real) = (None, None, false);
        let mut listing = false;
        loop {
            let end = bytes[position..].iter().position(|b| *b == b'\n').ok_or("raw header is cut off")?;
            let line = String::from_utf8_lossy(&bytes[position..position + end]).to_string();
            position += end + 1;
            if line.starts_with("Binary:") {
                break;
            }
            if line.starts_with("Values:") {
                return Err("raw file is ASCII, binary expected".into());
            }
            if listing {
                let mut fields = line.split_whitespace();
                fields.next();
                names.push(fields.next().ok_or("raw variable line without a name")?.to_string());
                continue;
            }
            if let Some(rest) = line.strip_prefix("No. Variables:") {
                variables = Some(rest.trim().parse::<usize>().map_err(|_| "bad variable count")?);
            } else if let Some(rest) = line.strip_prefix("No. Points:") {
                points = Some(rest.trim().parse::<usize>().map_err(|_| "bad point count")?);
            } else if let Some(rest) = line.strip_prefix("Flags:") {
                real = rest.trim() == "real";
            } else if line.starts_with("Variables:") {
                listing = true;
            }
        }
        let variables = variables.ok_or("raw plot without a variable count")?;
        let points = points.ok_or("raw plot without a point count")?;
        if !real {
            return Err("raw plot is not real".into());
        }
        if names.len() != variables {
            return Err(format!("raw plot lists {} variables of {variables}", names.len()));
        }
        let size = variables * points * 8;
        if bytes.len() < position + size {
            return Err("raw data is cut off".into());
        }
        let values = bytes[position..position + size]
            .chunks_exact(8)
            .map(|c| f64::from_le_bytes(c.try_into().unwrap()))
            .collect();
        position += size;
        plots.push(Plot { names, points, values });
    }
    if plots.is_empty() {
        return Err("raw file holds no plot".into());
    }
    Ok(plots)
}

// ----------------------------------------------------------------------------
// Table from the plots
// ----------------------------------------------------------------------------

fn grid_index(axis: &[f64], value: f64, name: &str) -> Result<usize, String> {
    axis.iter()
        .position(|a| (a - value).abs() < 1e-6)
        .ok_or_else(|| format!("{name} = {value} V of the raw file is not on the grid"))
}

pub fn assemble(job: &Job, grid: &Grid, plots: &[Plot]) -> Result<Table, String> {
    let axes = grid.axes();
    let per_length = grid.vsb.len() * (grid.vds_low.len() + 1);
    if plots.len() != grid.lengths.len() * per_length {
        return Err(format!("{} plots in the raw file, the grid needs {}", plots.len(), grid.lengths.len() * per_length));
    }
    let points: usize = axes.iter().map(Vec::len).product();
    let mut data = vec![f32::NAN; points * QUANTITIES.len()];
    let mut filled = vec![false; points];
    let width = tables::WIDTH_UM;

    for (p, plot) in plots.iter().enumerate() {
        let length_index = p / per_length;
        let find = |name: &str| plot.column(name);
        let gate = find("v(g)")?;
        let drain = find("v(d)")?;
        let body = find("v(b)")?;
        let columns: Vec<usize> = QUANTITIES
            .iter()
            .map(|q| find(&format!("[{}]", q.spice_name())))
            .collect::<Result<_, _>>()?;

        for point in 0..plot.points {
            let vgs = plot.get(point, gate).abs();
            let vds = plot.get(point, drain).abs();
            let vsb = plot.get(point, body).abs();
            let index = [
                length_index,
                grid_index(&axes[1], vsb, "VSB")?,
                grid_index(&axes[2], vds, "VDS")?,
                grid_index(&axes[3], vgs, "VGS")?,
            ];
            let mut flat = 0;
            for (axis, i) in axes.iter().zip(index) {
                flat = flat * axis.len() + i;
            }
            if filled[flat] {
                return Err(format!("point {index:?} is swept twice"));
            }
            filled[flat] = true;
            for (q, column) in QUANTITIES.iter().zip(&columns) {
                let raw = plot.get(point, *column);
                let value = match q {
                    Quantity::Id | Quantity::Vth | Quantity::Vdsat => raw.abs(),
                    Quantity::Cgd => -raw,
                    _ => raw,
                };
                let value = if q.per_width() { value / width } else { value };
                data[flat * QUANTITIES.len() + q.index()] = value as f32;
            }
        }
    }
    if let Some(missing) = filled.iter().position(|f| !f) {
        return Err(format!("grid point {missing} was never swept"));
    }
    Ok(Table {
        device: job.device.clone(),
        process: job.process.clone(),
        temp: job.temp,
        width_um: width,
        axes,
        data,
    })
}

// ----------------------------------------------------------------------------
// Worker pool
// ----------------------------------------------------------------------------

struct Progress {
    done: AtomicUsize,
    total: usize,
    shown: Mutex<usize>,
    terminal: bool,
}

impl Progress {
    fn step(&self) {
        let done = self.done.fetch_add(1, Ordering::SeqCst) + 1;
        let mut shown = self.shown.lock().unwrap();
        let tenth = done * 20 / self.total;
        if !self.terminal && tenth == *shown && done != self.total {
            return;
        }
        *shown = tenth;
        let bar: String = (0..20).map(|i| if i < tenth { '#' } else { '.' }).collect();
        let mut err = std::io::stderr();
        if self.terminal {
            let _ = write!(err, "\rtables [{bar}] {done}/{} sweeps", self.total);
            if done == self.total {
                let _ = writeln!(err);
            }
        } else {
            let _ = writeln!(err, "tables [{bar}] {done}/{} sweeps", self.total);
        }
    }
}

fn run_one(job: &Job, grid: &Grid, template: &str, kit: &Path, out: &Path, progress: &Progress, generator: &str) -> Result<(), String> {
    let folder = out.join("run").join(job.name());
    std::fs::create_dir_all(&folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    let raw = folder.join("sweep.raw");
    let _ = std::fs::remove_file(&raw);
    let deck_path = folder.join("sweep.sp");
    std::fs::write(&deck_path, deck(template, job, grid, kit, Path::new("sweep.raw"))?).map_err(|e| e.to_string())?;
    let log = folder.join("ngspice.log");
    let log_file = std::fs::File::create(&log).map_err(|e| e.to_string())?;

    let mut child = Command::new("ngspice")
        .args(["-b", "sweep.sp"])
        .current_dir(&folder)
        .stdout(Stdio::piped())
        .stderr(log_file)
        .spawn()
        .map_err(|e| format!("{}: cannot start ngspice: {e}", job.name()))?;
    let mut sweeps = 0;
    let mut failed = None;
    for line in BufReader::new(child.stdout.take().unwrap()).lines() {
        let line = line.map_err(|e| e.to_string())?;
        if line.starts_with("sweep done") {
            sweeps += 1;
            progress.step();
        } else if failed.is_none() && (line.contains("Error") || line.contains("error:")) {
            failed = Some(line);
        }
    }
    let status = child.wait().map_err(|e| e.to_string())?;
    if !status.success() || sweeps != grid.sweeps() || failed.is_some() {
        return Err(format!(
            "{}: ngspice ended with {status} after {sweeps} of {} sweeps{} (see {})",
            job.name(),
            grid.sweeps(),
            failed.map(|l| format!(", '{l}'")).unwrap_or_default(),
            log.display()
        ));
    }

    let bytes = std::fs::read(&raw).map_err(|e| format!("{}: {e}", raw.display()))?;
    let plots = read_raw(&bytes).map_err(|e| format!("{}: {e}", raw.display()))?;
    let table = assemble(job, grid, &plots).map_err(|e| format!("{}: {e}", raw.display()))?;
    let path = out.join(format!("{}.tbl", job.name()));
    std::fs::write(&path, table.to_bytes(generator)).map_err(|e| format!("{}: {e}", path.display()))?;

    // a run folder is kept only when its sweep fails
    let _ = std::fs::remove_dir_all(&folder);
    let _ = std::fs::remove_dir(out.join("run"));
    Ok(())
}

pub fn run(jobs: &[Job], grid: &Grid, template_path: &Path, out: &Path, workers: usize, generator: &str) -> Result<(), String> {
    let template = std::fs::read_to_string(template_path).map_err(|e| format!("{}: {e}", template_path.display()))?;
    let kit = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let kit = PathBuf::from(kit).join("sky130A");
    if !kit.join("libs.tech/combined/sky130.lib.spice").exists() {
        return Err(format!("{}: no combined sky130 model library", kit.display()));
    }
    std::fs::create_dir_all(out).map_err(|e| format!("{}: {e}", out.display()))?;

    let progress = Progress {
        done: AtomicUsize::new(0),
        total: jobs.len() * grid.sweeps(),
        shown: Mutex::new(0),
        terminal: std::io::stderr().is_terminal(),
    };
    let results = pool::spread(jobs, workers, |job| run_one(job, grid, &template, &kit, out, &progress, generator));
    let errors: Vec<String> = results.into_iter().filter_map(Result::err).collect();
    if errors.is_empty() { Ok(()) } else { Err(errors.join("\n")) }
}
