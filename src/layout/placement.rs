// ----------------------------------------------------------------------------
// placement.rs     finger rounding and common-centroid placement
// ----------------------------------------------------------------------------

use std::fmt::Write;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum GroupKind {
    Pair,
    Mirror { ratio: u32 },
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Slot {
    Device(usize),
    Dummy,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Diffusion {
    Source,
    Drain(usize),
}

// Rows run bottom to top. The first and last rows are dummy rows, and every
// active row starts and ends with a dummy finger.
#[derive(Clone, Debug)]
pub struct Placement {
    pub kind: GroupKind,
    pub fingers: Vec<u32>,
    pub rows: Vec<Vec<Slot>>,
}

// ----------------------------------------------------------------------------
// Rounding
// ----------------------------------------------------------------------------

// Every count is even. A pair then splits each side evenly over its two rows,
// and a mirror's second row is its first turned by 180 degrees, so no
// device of a ratio group is ever left with an odd count to centre.
fn even_round(width_nm: f64, finger_nm: f64) -> u32 {
    let halves = (width_nm / (2.0 * finger_nm)).round() as u32;
    2 * halves.max(1)
}

pub fn round_fingers(kind: GroupKind, width_nm: f64, finger_nm: f64) -> Vec<u32> {
    group_fingers(kind, even_round(width_nm, finger_nm))
}

pub fn group_fingers(kind: GroupKind, unit: u32) -> Vec<u32> {
    match kind {
        GroupKind::Pair => vec![unit, unit],
        GroupKind::Mirror { ratio } => vec![unit, ratio * unit],
    }
}

pub fn check_fingers(kind: GroupKind, count: u32) -> Result<(), String> {
    let what = match kind {
        GroupKind::Pair => "each side of a two-row pair",
        GroupKind::Mirror { .. } => "the reference device of a two-row mirror",
    };
    if count < 2 || count % 2 != 0 {
        Err(format!("{count} fingers: {what} needs an even count of 2 or more"))
    } else {
        Ok(())
    }
}

// ----------------------------------------------------------------------------
// Rows
// ----------------------------------------------------------------------------

// ABBA repeated and cut to length: balanced for every even length
fn abba(length: usize, first: usize, second: usize) -> Vec<usize> {
    (0..length)
        .map(|i| if matches!(i % 4, 0 | 3) { first } else { second })
        .collect()
}

// Fingers pair up on shared drains between source diffusions, so an odd
// per-row count leaves one finger alone at a row end.
fn mirror_row(count_a: usize, count_b: usize) -> Vec<usize> {
    let (lone_a, pairs_a) = (count_a % 2 == 1, count_a / 2);
    let (lone_b, pairs_b) = (count_b % 2 == 1, count_b / 2);
    let total = pairs_a + pairs_b;

    let mut row = Vec::new();
    if lone_a {
        row.push(0);
    } else if lone_b {
        row.push(1);
    }
    for i in 0..total {
        let device = if (i + 1) * pairs_a / total > i * pairs_a / total { 0 } else { 1 };
        row.push(device);
        row.push(device);
    }
    if lone_a && lone_b {
        row.push(1);
    }
    row
}

pub fn place(kind: GroupKind, fingers: &[u32]) -> Result<Placement, String> {
    let (first, second) = match (kind, fingers) {
        (GroupKind::Pair, [a, b]) if a == b => {
            check_fingers(kind, *a)?;
            let n = *a as usize;
            let top = abba(n, 0, 1);
            let bottom = abba(n, 1, 0);
            (top, bottom)
        }
        (GroupKind::Mirror { ratio }, [a, b]) if *b == ratio * a => {
            check_fingers(kind, *a)?;
            let row = mirror_row(*a as usize / 2, *b as usize / 2);
            let mut turned = row.clone();
            turned.reverse();
            (row, turned)
        }
        _ => return Err(format!("finger counts {fingers:?} do not fit a {kind:?}")),
    };

    let active = |devices: Vec<usize>| {
        let mut row = vec![Slot::Dummy];
        row.extend(devices.into_iter().map(Slot::Device));
        row.push(Slot::Dummy);
        row
    };
    let first = active(first);
    let second = active(second);
    let dummy = vec![Slot::Dummy; first.len()];

    let placement = Placement {
        kind,
        fingers: fingers.to_vec(),
        rows: vec![dummy.clone(), second, first, dummy],
    };
    for row in placement.active_rows() {
        diffusions(row)?;
    }
    Ok(placement)
}

// ----------------------------------------------------------------------------
// Diffusion nets
// ----------------------------------------------------------------------------

// One entry per diffusion, left to right, one more than the fingers. Row-end
// dummies take the net of the diffusion they share.
pub fn diffusions(row: &[Slot]) -> Result<Vec<Diffusion>, String> {
    let devices: Vec<usize> = row[1..row.len() - 1]
        .iter()
        .map(|s| match s {
            Slot::Device(d) => Ok(*d),
            Slot::Dummy => Err("a dummy finger inside an active row".to_string()),
        })
        .collect::<Result<_, _>>()?;
    if devices.is_empty() {
        return Err("an active row without fingers".into());
    }

    let first_run = devices.iter().take_while(|d| **d == devices[0]).count();
    let drain_first = first_run % 2 == 1;

    let mut inner = Vec::with_capacity(devices.len() + 1);
    for i in 0..=devices.len() {
        let is_drain = (i % 2 == 0) == drain_first;
        if !is_drain {
            inner.push(Diffusion::Source);
            continue;
        }
        let left = if i > 0 { Some(devices[i - 1]) } else { None };
        let right = devices.get(i).copied();
        let device = match (left, right) {
            (Some(l), Some(r)) if l != r => {
                return Err(format!("diffusion {i} is the drain of two devices ({l} and {r})"));
            }
            (Some(l), _) => l,
            (None, Some(r)) => r,
            (None, None) => unreachable!(),
        };
        inner.push(Diffusion::Drain(device));
    }

    let mut all = vec![inner[0]];
    all.extend(inner.iter().copied());
    all.push(*inner.last().unwrap());
    Ok(all)
}

// ----------------------------------------------------------------------------
// Centroids
// ----------------------------------------------------------------------------

impl Placement {
    pub fn active_rows(&self) -> impl Iterator<Item = &Vec<Slot>> {
        self.rows[1..self.rows.len() - 1].iter()
    }

    pub fn devices(&self) -> usize {
        self.fingers.len()
    }

    // Sums of finger positions, so the test is exact: x in fingers, y in rows
    fn sums(&self, device: usize) -> (i64, i64, i64) {
        let (mut count, mut sx, mut sy) = (0, 0, 0);
        for (y, row) in self.rows.iter().enumerate() {
            for (x, slot) in row.iter().enumerate() {
                if *slot == Slot::Device(device) {
                    count += 1;
                    sx += x as i64;
                    sy += y as i64;
                }
            }
        }
        (count, sx, sy)
    }

    pub fn centroid(&self, device: usize) -> (f64, f64) {
        let (count, sx, sy) = self.sums(device);
        (sx as f64 / count as f64, sy as f64 / count as f64)
    }

    pub fn centre(&self) -> (f64, f64) {
        let width = self.rows[0].len() as f64;
        ((width - 1.0) / 2.0, (self.rows.len() as f64 - 1.0) / 2.0)
    }

    pub fn is_centred(&self, device: usize) -> bool {
        let (count, sx, sy) = self.sums(device);
        let width = self.rows[0].len() as i64;
        let height = self.rows.len() as i64;
        count > 0 && 2 * sx == count * (width - 1) && 2 * sy == count * (height - 1)
    }

    pub fn report(&self, name: &str) -> String {
        let mut text = String::new();
        writeln!(text, "placement of {name}: {:?}, fingers {:?}", self.kind, self.fingers).unwrap();
        writeln!(text, "rows top to bottom, A and B the matched devices, d a dummy finger").unwrap();
        for (index, row) in self.rows.iter().enumerate().rev() {
            let cells: String = row
                .iter()
                .map(|s| match s {
                    Slot::Device(d) => (b'A' + *d as u8) as char,
                    Slot::Dummy => 'd',
                })
                .collect();
            writeln!(text, "  row {index}  {cells}").unwrap();
        }
        let (cx, cy) = self.centre();
        writeln!(text, "centre                x {cx:8.3}  y {cy:6.3}").unwrap();
        for device in 0..self.devices() {
            let (x, y) = self.centroid(device);
            let letter = (b'A' + device as u8) as char;
            writeln!(text, "centroid of {letter}         x {x:8.3}  y {y:6.3}").unwrap();
        }
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn counts_the_rounding_can_produce(kind: GroupKind) -> Vec<Vec<u32>> {
        (1..=400)
            .map(|w| round_fingers(kind, w as f64 * 500.0, 4000.0))
            .collect()
    }

    #[test]
    fn every_pair_count_is_centred() {
        let counts = counts_the_rounding_can_produce(GroupKind::Pair);
        assert!(counts.iter().any(|c| c[0] == 2) && counts.iter().any(|c| c[0] == 50));
        for fingers in counts {
            let p = place(GroupKind::Pair, &fingers).unwrap();
            for device in 0..2 {
                assert!(p.is_centred(device), "pair {fingers:?} device {device}\n{}", p.report("t"));
            }
        }
    }

    #[test]
    fn every_mirror_count_is_centred() {
        for ratio in 1..=8 {
            let kind = GroupKind::Mirror { ratio };
            for fingers in counts_the_rounding_can_produce(kind) {
                let p = place(kind, &fingers).unwrap();
                for device in 0..2 {
                    assert!(p.is_centred(device), "1:{ratio} {fingers:?}\n{}", p.report("t"));
                }
            }
        }
    }

    #[test]
    fn rounding_gives_even_counts() {
        assert_eq!(round_fingers(GroupKind::Pair, 72_000.0, 6000.0), vec![12, 12]);
        assert_eq!(round_fingers(GroupKind::Pair, 144_000.0, 6000.0), vec![24, 24]);
        assert_eq!(round_fingers(GroupKind::Pair, 42_000.0, 6000.0), vec![8, 8]);
        assert_eq!(round_fingers(GroupKind::Pair, 1000.0, 6000.0), vec![2, 2]);
        assert_eq!(round_fingers(GroupKind::Mirror { ratio: 3 }, 24_000.0, 6000.0), vec![4, 12]);
    }

    #[test]
    fn pair_rows_are_abba_over_baab() {
        let p = place(GroupKind::Pair, &[8, 8]).unwrap();
        let text = p.report("t");
        assert!(text.contains("dABBAABBAd"), "{text}");
        assert!(text.contains("dBAABBAABd"), "{text}");
        assert!(text.contains("dddddddddd"), "{text}");
    }

    #[test]
    fn odd_pair_side_is_refused() {
        let err = place(GroupKind::Pair, &[7, 7]).unwrap_err();
        assert!(err.contains("even"), "{err}");
        assert!(check_fingers(GroupKind::Pair, 7).is_err());
        assert!(check_fingers(GroupKind::Pair, 0).is_err());
        assert!(check_fingers(GroupKind::Pair, 8).is_ok());
    }

    // seven a side in two rows: the centroid misses by 1/14 of the row pitch
    #[test]
    fn odd_split_is_off_centre() {
        let mut rows = vec![vec![Slot::Dummy; 9]];
        let top: Vec<Slot> = abba(7, 0, 1).into_iter().map(Slot::Device).collect();
        let bottom: Vec<Slot> = abba(7, 1, 0).into_iter().map(Slot::Device).collect();
        for row in [bottom, top] {
            let mut full = vec![Slot::Dummy];
            full.extend(row);
            full.push(Slot::Dummy);
            rows.push(full);
        }
        rows.push(vec![Slot::Dummy; 9]);
        let p = Placement { kind: GroupKind::Pair, fingers: vec![7, 7], rows };
        assert!(!p.is_centred(0) || !p.is_centred(1));
    }

    #[test]
    fn shared_drains_stay_with_one_device() {
        let p = place(GroupKind::Pair, &[6, 6]).unwrap();
        let row = &p.rows[2];
        let nets = diffusions(row).unwrap();
        assert_eq!(nets.len(), row.len() + 1);
        assert_eq!(nets[0], nets[1]);
        assert_eq!(nets[nets.len() - 1], nets[nets.len() - 2]);
        let bad = [Slot::Dummy, Slot::Device(0), Slot::Device(1), Slot::Device(0), Slot::Dummy];
        assert!(diffusions(&bad).is_err());
    }

    #[test]
    fn mismatched_counts_are_refused() {
        assert!(place(GroupKind::Pair, &[4, 6]).is_err());
        assert!(place(GroupKind::Mirror { ratio: 2 }, &[4, 4]).is_err());
        assert!(place(GroupKind::Mirror { ratio: 1 }, &[3, 3]).is_err());
    }
}
