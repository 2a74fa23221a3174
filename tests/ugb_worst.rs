// ----------------------------------------------------------------------------
// ugb_worst.rs     sizer's slowest UGB and fastest margin against ngspice
// ----------------------------------------------------------------------------

mod common;

use std::path::Path;

use kudzu_sizer::sizing::prediction::{bench_body, header, Corner};

const BUILD: &str = "build/dac_buffer";
const UGB_TOLERANCE: f64 = 0.10;
const MARGIN_TOLERANCE_DEG: f64 = 5.0;
const HEADER: &str = "resistors,process,temp,vdd,level,gain_db,ugb_hz,pm_deg,gm_db,psrr_10k_db,psrr_1m_db,supply_ua,iq_ua,input_gm_us";

// one column of the model at a point, flat resistors, at the three levels
fn model_column(csv: &str, process: &str, temp: &str, vdd: &str, column: &str) -> Result<Vec<f64>, String> {
    let mut rows = csv.lines();
    if rows.next() != Some(HEADER) {
        return Err("model table has another header".into());
    }
    let index = HEADER.split(',').position(|c| c == column).ok_or_else(|| format!("no column {column}"))?;
    let mut found = Vec::new();
    for line in rows {
        let cells: Vec<&str> = line.split(',').collect();
        if cells.len() != HEADER.split(',').count() {
            return Err(format!("model table line '{line}' has {} cells", cells.len()));
        }
        if cells[0] == "flat" && cells[1] == process && cells[2] == temp && cells[3] == vdd {
            found.push(cells[index].parse::<f64>().map_err(|_| format!("'{}' is not a number", cells[index]))?);
        }
    }
    if found.len() != 3 {
        return Err(format!("model table has {} levels at {process} {temp} C {vdd} V", found.len()));
    }
    Ok(found)
}

fn simulated(corner: &Corner, name: &str) -> Vec<f64> {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let netlist = root.join(BUILD).join("dac_buffer.spice");
    assert!(netlist.is_file(), "{} is missing: run make first", netlist.display());
    let kit = std::env::var("PDK_ROOT").expect("PDK_ROOT");
    let bench = std::fs::read_to_string(root.join("benches/loop.sp")).unwrap();
    let deck = format!("* loop at {}\n{}\n.include \"{}\"\n{}\n", corner.label(), header(Path::new(&kit), corner), netlist.display(), bench_body(&bench));
    let log = common::run_ngspice("ugb_worst", &corner.process, &deck);
    let values: Vec<f64> = log
        .lines()
        .filter_map(|l| l.strip_prefix(&format!("{name} = ")))
        .map(|v| v.trim().parse().expect("a number"))
        .collect();
    assert_eq!(values.len(), 3, "{name} at three levels:\n{log}");
    values
}

fn model_table() -> String {
    std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join(BUILD).join("model_points.csv")).expect("model_points.csv: run make first")
}

#[test]
fn slowest_ugb_agrees_with_ngspice() {
    let model = model_column(&model_table(), "ss", "125", "3", "ugb_hz").unwrap();
    let slow = Corner { process: "ss".into(), res: "high".into(), cap: "high".into(), temp: 125.0, vdd: 3.0 };
    let ngspice = simulated(&slow, "ugb_hz");
    for (level, (predicted, simulated)) in model.iter().zip(&ngspice).enumerate() {
        let error = (predicted - simulated) / simulated;
        assert!(error.abs() <= UGB_TOLERANCE, "level {level}: model {predicted:.4e} Hz, ngspice {simulated:.4e} Hz");
    }
}

#[test]
fn fastest_phase_margin_agrees_with_ngspice() {
    let model = model_column(&model_table(), "ff", "-40", "3", "pm_deg").unwrap();
    let fast = Corner { process: "ff".into(), res: "low".into(), cap: "low".into(), temp: -40.0, vdd: 3.0 };
    let ngspice = simulated(&fast, "pm_deg");
    for (level, (predicted, simulated)) in model.iter().zip(&ngspice).enumerate() {
        assert!((predicted - simulated).abs() <= MARGIN_TOLERANCE_DEG, "level {level}: model {predicted:.1} deg, ngspice {simulated:.1} deg");
    }
}

#[test]
fn model_table_errors() {
    let row = |level: &str, ugb: &str| format!("flat,ss,125,3,{level},94,{ugb},82,10,65,25,100,40,90\n");
    let good = format!("{HEADER}\n{}{}{}kit,ss,125,3,2.70,91,9e6,82,10,65,25,100,40,90\n", row("0.30", "3.8e6"), row("1.50", "3.4e6"), row("2.70", "3.9e6"));
    assert_eq!(model_column(&good, "ss", "125", "3", "ugb_hz").unwrap(), vec![3.8e6, 3.4e6, 3.9e6]);
    assert!(model_column(&good, "ff", "125", "3", "ugb_hz").is_err());
    assert!(model_column(&good, "ss", "125", "3", "no_such").is_err());
    assert!(model_column(&good.replace("3.9e6", "x"), "ss", "125", "3", "ugb_hz").is_err());
    assert!(model_column(&good.replace(",90\n", "\n"), "ss", "125", "3", "ugb_hz").is_err());
    assert!(model_column("", "ss", "125", "3", "ugb_hz").is_err());
}
