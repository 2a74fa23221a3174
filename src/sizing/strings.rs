// ----------------------------------------------------------------------------
// strings.rs       resistors drawn as series strings of one unit
// ----------------------------------------------------------------------------

use crate::kit::passives;

// unit lengths step on the drawing grid, nm
const GRID_NM: i64 = 5;

#[derive(Clone, Debug, PartialEq)]
pub struct Units {
    pub length: f64,
    pub counts: Vec<u32>,
}

// one unit at the typical sheet, body and both heads
pub fn unit_value(width: f64, length: f64) -> f64 {
    passives::resistance(passives::SHEET, width, length)
}

pub fn string_value(width: f64, length: f64, count: u32) -> f64 {
    count as f64 * unit_value(width, length)
}

// Length of one body whose value at the typical sheet is that of the
// string. Each head past the first pair becomes body length, so at a
// sheet corner the body's share moves with the sheet and the heads' does not.
pub fn equivalent_length(width: f64, length: f64, count: u32) -> f64 {
    length_for_value(width, string_value(width, length, count))
}

// length of one body of a value at the typical sheet, both heads counted
pub fn length_for_value(width: f64, ohms: f64) -> f64 {
    (ohms - 2.0 * passives::head(width)) * passives::effective_width(width) / passives::SHEET + passives::LENGTH_LOSS
}

// Whole unit counts that put every value within the tolerance, if any do
pub fn fit(unit: f64, wanted: &[f64], tolerance: f64) -> Option<Vec<u32>> {
    wanted
        .iter()
        .map(|&ohms| {
            let count = ((ohms / unit).round() as u32).max(1);
            ((count as f64 * unit - ohms).abs() <= tolerance * ohms).then_some(count)
        })
        .collect()
}

// The longest unit on the grid at which every value is a whole number of
// units within the tolerance. A longer unit means fewer units and heads.
pub fn choose(width: f64, wanted: &[f64], tolerance: f64, shortest: f64) -> Result<Units, String> {
    if wanted.is_empty() {
        return Err("no resistor value to draw as units".into());
    }
    if let Some(bad) = wanted.iter().find(|v| !(v.is_finite() && **v > 0.0)) {
        return Err(format!("resistor value {bad} is not a positive number of ohms"));
    }
    if !passives::is_fixed_width(width) {
        return Err(format!("{width} um is not a width the kit draws res_xhigh_po at"));
    }
    if !(tolerance > 0.0 && tolerance < 1.0) {
        return Err(format!("tolerance {tolerance} is not a fraction"));
    }

    // A lone unit may stand for the least value, up to the tolerance above it.
    let least = wanted.iter().copied().fold(f64::INFINITY, f64::min) * (1.0 + tolerance);
    let body = least - 2.0 * passives::head(width);
    let longest = body * passives::effective_width(width) / passives::SHEET + passives::LENGTH_LOSS;
    let top = (longest * 1000.0 / GRID_NM as f64).floor() as i64;
    let bottom = (shortest * 1000.0 / GRID_NM as f64).ceil() as i64;
    for step in (bottom..=top).rev() {
        let length = (step * GRID_NM) as f64 / 1000.0;
        if let Some(counts) = fit(unit_value(width, length), wanted, tolerance) {
            return Ok(Units { length, counts });
        }
    }
    Err(format!(
        "no unit {width} um wide and {shortest} to {longest:.3} um long draws every resistor within {:.1}% of its value",
        tolerance * 100.0
    ))
}

// ----------------------------------------------------------------------------
// Netlist of a string
// ----------------------------------------------------------------------------

// Instance name and end nets of each unit, from the first end to the last.
// Inner nodes take the resistor's name and the unit's number.
pub fn units(name: &str, ends: [&str; 2], count: u32) -> Vec<(String, [String; 2])> {
    (1..=count)
        .map(|k| {
            let from = if k == 1 { ends[0].to_string() } else { format!("{name}_{}", k - 1) };
            let to = if k == count { ends[1].to_string() } else { format!("{name}_{k}") };
            (format!("X{name}_{k}"), [from, to])
        })
        .collect()
}

fn um(value: f64) -> String {
    let text = format!("{value:.4}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

pub fn spice_lines(name: &str, ends: [&str; 2], body: &str, width: f64, length: f64, count: u32) -> String {
    units(name, ends, count)
        .iter()
        .map(|(instance, [a, b])| format!("{instance} {a} {b} {body} {} W={} L={}\n", passives::RESISTOR_MODEL, um(width), um(length)))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fit_at_and_past_the_tolerance() {
        let unit = 10_000.0;
        assert_eq!(fit(unit, &[20_000.0 * 1.0099], 0.01), Some(vec![2]));
        assert_eq!(fit(unit, &[20_000.0 / 1.0099], 0.01), Some(vec![2]));
        assert_eq!(fit(unit, &[20_000.0 * 1.0102], 0.01), None);
        assert_eq!(fit(unit, &[20_000.0 * 0.9898], 0.01), None);
        // one value out spoils the set
        assert_eq!(fit(unit, &[30_000.0, 25_000.0], 0.01), None);
        // never fewer than one unit
        assert_eq!(fit(unit, &[9_950.0], 0.01), Some(vec![1]));
    }

    #[test]
    fn longest_unit_is_chosen_in_either_order() {
        let unit = unit_value(0.69, 10.0);
        let wanted = [3.0 * unit, unit, 7.0 * unit * 1.004];
        let chosen = choose(0.69, &wanted, 0.01, 4.0).unwrap();
        assert!(chosen.length >= 10.0, "{chosen:?}");
        assert_eq!(fit(unit_value(0.69, chosen.length), &wanted, 0.01), Some(chosen.counts.clone()));
        assert_eq!(fit(unit_value(0.69, chosen.length + 0.005), &wanted, 0.01), None);

        let mut reversed = wanted;
        reversed.reverse();
        let turned = choose(0.69, &reversed, 0.01, 4.0).unwrap();
        assert_eq!(turned.length, chosen.length);
        let mut counts = turned.counts.clone();
        counts.reverse();
        assert_eq!(counts, chosen.counts);
    }

    #[test]
    fn ratios_off_the_unit_take_a_shorter_one() {
        // 1 : 1.5 cannot be one and two units, so each unit is about half
        let unit = unit_value(0.69, 20.0);
        let chosen = choose(0.69, &[unit, 1.5 * unit], 0.01, 4.0).unwrap();
        assert_eq!(chosen.counts, vec![2, 3]);
        assert!(chosen.length < 11.0 && chosen.length > 9.0, "{chosen:?}");
    }

    #[test]
    fn impossible_or_bad_inputs_fail() {
        assert!(choose(0.69, &[], 0.01, 4.0).unwrap_err().contains("no resistor value"));
        assert!(choose(0.69, &[-1.0], 0.01, 4.0).unwrap_err().contains("not a positive"));
        assert!(choose(0.69, &[f64::NAN], 0.01, 4.0).unwrap_err().contains("not a positive"));
        assert!(choose(0.5, &[1e5], 0.01, 4.0).unwrap_err().contains("not a width"));
        // below one unit of the shortest length
        assert!(choose(0.69, &[1_000.0], 0.01, 4.0).unwrap_err().contains("no unit"));
    }

    #[test]
    fn equivalent_body_keeps_the_string_value() {
        for count in [1, 13, 71] {
            let length = equivalent_length(0.69, 13.345, count);
            let string = string_value(0.69, 13.345, count);
            assert!((unit_value(0.69, length) / string - 1.0).abs() < 1e-12, "{count}");
            // at a sheet 15% high the folded heads are all that differs
            let high = |l: f64, units: f64| units * passives::resistance(1.15 * passives::SHEET, 0.69, l);
            let apart = high(length, 1.0) / high(13.345, count as f64) - 1.0;
            assert!(apart.abs() < 1e-3, "{count}: {apart}");
        }
        assert_eq!(equivalent_length(0.69, 13.345, 1), 13.345);
    }

    #[test]
    fn string_netlist_runs_end_to_end() {
        assert_eq!(units("rb", ["nr", "VSS"], 1), vec![("Xrb_1".to_string(), ["nr".to_string(), "VSS".to_string()])]);
        let three = units("rb", ["nr", "VSS"], 3);
        let nets: Vec<[&str; 2]> = three.iter().map(|(_, [a, b])| [a.as_str(), b.as_str()]).collect();
        assert_eq!(nets, vec![["nr", "rb_1"], ["rb_1", "rb_2"], ["rb_2", "VSS"]]);
        let text = spice_lines("rb", ["nr", "VSS"], "VSS", 0.69, 13.34, 2);
        assert_eq!(text, "Xrb_1 nr rb_1 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=13.34\nXrb_2 rb_1 VSS VSS sky130_fd_pr__res_xhigh_po W=0.69 L=13.34\n");
    }
}
