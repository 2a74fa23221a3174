// ----------------------------------------------------------------------------
// placement.rs     common-centroid placement of matched fingers
// ----------------------------------------------------------------------------

use std::fmt::Write;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum GroupKind {
    Pair,
    Ratio,
    Loose,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Slot {
    Device(usize),
    Dummy,
    Break,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Member {
    pub name: String,
    pub fingers: u32,
    pub drain: String,
    pub source: String,
}

// An active row holds one diffusion net per column, one more than its slots.
// A dummy row holds none, since all of its diffusion is on the rail.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Row {
    pub slots: Vec<Slot>,
    pub diffusions: Vec<String>,
}

impl Row {
    // one letter a slot: A, B, ... a device, d a dummy, | a break
    pub fn text(&self) -> String {
        self.slots
            .iter()
            .map(|s| match s {
                Slot::Device(d) => Placement::letter(*d),
                Slot::Dummy => 'd',
                Slot::Break => '|',
            })
            .collect()
    }
}

// Rows run bottom to top. The first and last rows are dummy rows, and every
// active row starts and ends with a dummy finger.
#[derive(Clone, Debug)]
pub struct Placement {
    pub kind: GroupKind,
    pub members: Vec<Member>,
    pub rows: Vec<Row>,
}

pub const MOST_ROWS: usize = 12;
pub const MOST_DEVICES: usize = 26;

pub fn check_fingers(count: u32) -> Result<(), String> {
    if count < 2 || count % 2 != 0 {
        Err(format!("{count} fingers: each side of a pair needs an even count of 2 or more"))
    } else {
        Ok(())
    }
}

// Devices of a ratio group with an odd count; only one of them can sit on the
// centre of an odd middle row.
pub fn odd_members(members: &[Member]) -> Vec<&str> {
    members.iter().filter(|m| m.fingers % 2 == 1).map(|m| m.name.as_str()).collect()
}

// ----------------------------------------------------------------------------
// Wiring along a row
// ----------------------------------------------------------------------------

const NEVER: usize = usize::MAX / 4;

// Orientation of each finger (drain on the left or not) and the breaks in
// front of each finger, from the least-break search
#[derive(Clone, Debug, Default)]
struct Wiring {
    drain_left: Vec<bool>,
    breaks: Vec<bool>,
    cost: usize,
}

fn left_of(m: &Member, drain_left: bool) -> &str {
    if drain_left { &m.drain } else { &m.source }
}

fn right_of(m: &Member, drain_left: bool) -> &str {
    if drain_left { &m.source } else { &m.drain }
}

fn flag(o: usize) -> bool {
    o == 1
}

// Least breaks along a run, each finger free to turn; the first and last
// orientation can be held.
fn wire_free(devices: &[usize], members: &[Member], first: Option<bool>, last: Option<bool>) -> Option<Wiring> {
    let n = devices.len();
    if n == 0 {
        return Some(Wiring::default());
    }
    let m = |i: usize| &members[devices[i]];
    let mut cost = vec![[NEVER; 2]; n];
    let mut from = vec![[0usize; 2]; n];
    for o in 0..2 {
        if first.is_none_or(|f| f == flag(o)) {
            cost[0][o] = 0;
        }
    }
    for i in 1..n {
        for o in 0..2 {
            for p in 0..2 {
                if cost[i - 1][p] >= NEVER {
                    continue;
                }
                let step = (right_of(m(i - 1), flag(p)) != left_of(m(i), flag(o))) as usize;
                if cost[i - 1][p] + step < cost[i][o] {
                    cost[i][o] = cost[i - 1][p] + step;
                    from[i][o] = p;
                }
            }
        }
    }
    let ends: Vec<usize> = (0..2).filter(|&o| last.is_none_or(|l| l == flag(o)) && cost[n - 1][o] < NEVER).collect();
    let mut o = *ends.iter().min_by_key(|&&o| (cost[n - 1][o], o))?;
    let total = cost[n - 1][o];
    let mut drain_left = vec![false; n];
    for i in (0..n).rev() {
        drain_left[i] = flag(o);
        o = from[i][o];
    }
    let breaks = (0..n).map(|i| i > 0 && right_of(m(i - 1), drain_left[i - 1]) != left_of(m(i), drain_left[i])).collect();
    Some(Wiring { drain_left, breaks, cost: total })
}

// A row laid out from its centre: a centre block and two sides of equal
// length, each listed from the centre outward. Breaks must fall at equal
// distances on both sides to keep the slots symmetric, so the search walks
// out with both sides at once and breaks both where either needs it.
fn wire_turned(left: &[usize], centre: &[usize], right: &[usize], members: &[Member]) -> Option<(Vec<usize>, Wiring)> {
    if left.len() != right.len() {
        return None;
    }
    let mut devices: Vec<usize> = left.iter().rev().copied().collect();
    devices.extend_from_slice(centre);
    devices.extend_from_slice(right);
    let half = left;
    let n = devices.len();
    if n == 0 {
        return None;
    }
    let m = |i: usize| &members[devices[i]];
    let (c0, c1) = (half.len(), half.len() + centre.len());
    let state = |l: usize, r: usize| 2 * l + r;

    // centre block, or the first turned pair when there is none
    let mut steps: Vec<([usize; 4], [usize; 4], [bool; 4])> = Vec::new();
    let mut start = [NEVER; 4];
    let mut inner = Vec::new();
    if centre.is_empty() {
        let (l, r) = (c0 - 1, c0);
        let mut split = [false; 4];
        for a in 0..2 {
            for b in 0..2 {
                let apart = right_of(m(l), flag(a)) != left_of(m(r), flag(b));
                start[state(a, b)] = apart as usize;
                split[state(a, b)] = apart;
            }
        }
        steps.push((start, [0; 4], split));
    } else {
        for a in 0..2 {
            for b in 0..2 {
                let wiring = wire_free(centre, members, Some(flag(a)), Some(flag(b)));
                start[state(a, b)] = wiring.as_ref().map_or(NEVER, |w| w.cost);
                inner.push(wiring);
            }
        }
        steps.push((start, [0; 4], [false; 4]));
    }

    // outward, one turned pair a step
    let first_step = if centre.is_empty() { 2 } else { 1 };
    for k in first_step..=half.len() {
        let (l, r) = (c0 - k, c1 - 1 + k);
        let (l_in, r_in) = (l + 1, r - 1);
        let previous = steps.last().unwrap().0;
        let mut cost = [NEVER; 4];
        let mut from = [0usize; 4];
        let mut split = [false; 4];
        for a in 0..2 {
            for b in 0..2 {
                for p in 0..4 {
                    if previous[p] >= NEVER {
                        continue;
                    }
                    let (pa, pb) = (p / 2, p % 2);
                    let left_apart = right_of(m(l), flag(a)) != left_of(m(l_in), flag(pa));
                    let right_apart = right_of(m(r_in), flag(pb)) != left_of(m(r), flag(b));
                    let apart = left_apart || right_apart;
                    let total = previous[p] + apart as usize;
                    if total < cost[state(a, b)] {
                        cost[state(a, b)] = total;
                        from[state(a, b)] = p;
                        split[state(a, b)] = apart;
                    }
                }
            }
        }
        steps.push((cost, from, split));
    }

    // back from the row ends to the centre
    let last = steps.last().unwrap().0;
    let mut s = (0..4).filter(|&s| last[s] < NEVER).min_by_key(|&s| (last[s], s))?;
    let total = last[s];
    let mut drain_left = vec![false; n];
    let mut breaks = vec![false; n];
    for (index, (_, from, split)) in steps.iter().enumerate().rev() {
        let k = index + first_step - 1;
        if index == 0 {
            if centre.is_empty() {
                drain_left[c0 - 1] = flag(s / 2);
                drain_left[c0] = flag(s % 2);
                breaks[c0] = split[s];
            } else {
                let w = inner[s].clone()?;
                // the break in front of the block belongs to the first step out
                for (i, o) in w.drain_left.iter().enumerate() {
                    drain_left[c0 + i] = *o;
                    if i > 0 {
                        breaks[c0 + i] = w.breaks[i];
                    }
                }
            }
            break;
        }
        let (l, r) = (c0 - k, c1 - 1 + k);
        drain_left[l] = flag(s / 2);
        drain_left[r] = flag(s % 2);
        breaks[l + 1] = split[s];
        breaks[r] = split[s];
        s = from[s];
    }
    breaks[0] = false;
    Some((devices, Wiring { drain_left, breaks, cost: total }))
}

fn assemble(devices: &[usize], wiring: &Wiring, members: &[Member]) -> Row {
    let mut slots = Vec::new();
    let mut diffusions = vec![left_of(&members[devices[0]], wiring.drain_left[0]).to_string()];
    for (i, &d) in devices.iter().enumerate() {
        let m = &members[d];
        if wiring.breaks[i] {
            slots.push(Slot::Break);
            diffusions.push(left_of(m, wiring.drain_left[i]).to_string());
        }
        slots.push(Slot::Device(d));
        diffusions.push(right_of(m, wiring.drain_left[i]).to_string());
    }
    Row { slots, diffusions }
}

// Row-end dummies take the net of the diffusion they share, padding too.
fn pad(row: &Row, left: usize, right: usize) -> Row {
    let first = row.diffusions[0].clone();
    let last = row.diffusions.last().unwrap().clone();
    let mut slots = vec![Slot::Dummy; left];
    slots.extend_from_slice(&row.slots);
    slots.extend(std::iter::repeat_n(Slot::Dummy, right));
    let mut diffusions = vec![first; left];
    diffusions.extend_from_slice(&row.diffusions);
    diffusions.extend(std::iter::repeat_n(last, right));
    Row { slots, diffusions }
}

fn turned(row: &Row) -> Row {
    Row {
        slots: row.slots.iter().rev().copied().collect(),
        diffusions: row.diffusions.iter().rev().cloned().collect(),
    }
}

// ----------------------------------------------------------------------------
// Order along a row
// ----------------------------------------------------------------------------

// Fingers go in pairs that share a diffusion, each device's pairs spread
// evenly along the row. Lone fingers go to the row ends first, where the
// row-end dummy takes their outer diffusion. Among the next few pairs in
// line, the one that adds the fewest breaks goes first, so devices that share
// a net gather without drifting far from their even spread.
const LOOKAHEAD: usize = 3;

fn interleave(counts: &[u32], members: &[Member]) -> Vec<usize> {
    // the k-th pair of p sits at (2k + 1) / 2p of the row, a middle lone at 1/2
    let mut units: Vec<(u64, u64, usize, usize)> = Vec::new();
    let mut lone = Vec::new();
    for (d, &n) in counts.iter().enumerate() {
        let pairs = (n / 2) as u64;
        for k in 0..pairs {
            units.push((2 * k + 1, 2 * pairs, d, 2));
        }
        if n % 2 == 1 {
            lone.push(d);
        }
    }
    for &d in lone.iter().skip(2) {
        units.push((1, 2, d, 1));
    }
    units.sort_by(|a, b| (a.0 * b.1).cmp(&(b.0 * a.1)).then(a.2.cmp(&b.2)).then(b.3.cmp(&a.3)));

    let mut order = Vec::new();
    let mut cost = [0usize; 2];
    let append = |cost: [usize; 2], last: Option<usize>, device: usize, size: usize| -> [usize; 2] {
        let mut cost = cost;
        let mut last = last;
        for _ in 0..size {
            let m = &members[device];
            let mut next = [NEVER; 2];
            for (o, slot) in next.iter_mut().enumerate() {
                *slot = match last {
                    None => 0,
                    Some(p) => (0..2).map(|q| cost[q] + (right_of(&members[p], flag(q)) != left_of(m, flag(o))) as usize).min().unwrap(),
                };
            }
            cost = next;
            last = Some(device);
        }
        cost
    };
    if let Some(&d) = lone.first() {
        cost = append(cost, None, d, 1);
        order.push(d);
    }
    while !units.is_empty() {
        let last = order.last().copied();
        let window = units.len().min(LOOKAHEAD);
        let pick = (0..window)
            .min_by_key(|&i| {
                let (_, _, d, size) = units[i];
                (*append(cost, last, d, size).iter().min().unwrap(), i)
            })
            .unwrap();
        let (_, _, d, size) = units.remove(pick);
        cost = append(cost, last, d, size);
        order.extend(std::iter::repeat_n(d, size));
    }
    if let Some(&d) = lone.get(1) {
        order.push(d);
    }
    order
}

// Fingers of each device over the rows of one half: whole pairs first, the
// largest devices first, every device level across the rows; lone fingers
// then go to the rows with the fewest.
fn deal(counts: &[u32], rows: usize) -> Vec<Vec<u32>> {
    let mut table = vec![vec![0u32; counts.len()]; rows];
    let mut totals = vec![0u32; rows];
    let mut order: Vec<usize> = (0..counts.len()).collect();
    order.sort_by_key(|&d| (std::cmp::Reverse(counts[d]), d));
    let least = |totals: &[u32], allowed: &dyn Fn(usize) -> bool| (0..totals.len()).filter(|&r| allowed(r)).min_by_key(|&r| (totals[r], r));
    for &d in &order {
        let pairs = counts[d] / 2;
        let base = 2 * (pairs / rows as u32);
        for r in 0..rows {
            table[r][d] = base;
            totals[r] += base;
        }
        for _ in 0..pairs % rows as u32 {
            let r = least(&totals, &|r| table[r][d] == base).unwrap();
            table[r][d] += 2;
            totals[r] += 2;
        }
    }
    for &d in order.iter().filter(|&&d| counts[d] % 2 == 1) {
        let r = least(&totals, &|_| true).unwrap();
        table[r][d] += 1;
        totals[r] += 1;
    }
    table
}

// ----------------------------------------------------------------------------
// Groups
// ----------------------------------------------------------------------------

// How each active row is padded: on its own, as its own turn, or as the
// turn of an earlier row
enum Fit {
    Free(Row),
    Turned(Row),
    TurnOf(usize),
}

fn wired_row(devices: &[usize], members: &[Member]) -> Result<Row, String> {
    if devices.is_empty() {
        return Err("an active row would hold no finger".into());
    }
    let wiring = wire_free(devices, members, None, None).ok_or("no wiring along the row")?;
    Ok(assemble(devices, &wiring, members))
}

// A row that is its own 180-degree turn: a half, a centre block and the half
// turned
fn turned_row(half: &[usize], centre: &[usize], members: &[Member]) -> Result<Row, String> {
    let outward: Vec<usize> = half.iter().rev().copied().collect();
    centred_row(&outward, centre, &outward, members)
}

fn centred_row(left: &[usize], centre: &[usize], right: &[usize], members: &[Member]) -> Result<Row, String> {
    let (devices, wiring) = wire_turned(left, centre, right, members).ok_or("an active row would hold no finger")?;
    Ok(assemble(&devices, &wiring, members))
}

// ABBA repeated and cut to length: balanced for every even length
fn abba(length: usize, first: usize, second: usize) -> Vec<usize> {
    (0..length).map(|i| if matches!(i % 4, 0 | 3) { first } else { second }).collect()
}

fn pair_rows(members: &[Member], active: usize) -> Result<Vec<Fit>, String> {
    if members.len() != 2 || members[0].fingers != members[1].fingers {
        let counts: Vec<u32> = members.iter().map(|m| m.fingers).collect();
        return Err(format!("finger counts {counts:?} are not the two equal sides of a pair"));
    }
    let n = members[0].fingers as usize;
    check_fingers(n as u32)?;
    if active == 0 || active % 2 != 0 || n % active != 0 {
        return Err(format!("{n} fingers a side do not split evenly over {active} rows of a pair"));
    }
    let length = 2 * n / active;

    // ABBA over BAAB in every block of two rows
    let mut fits = Vec::new();
    for block in 0..active / 2 {
        let lower = abba(length, 1, 0);
        let upper = abba(length, 0, 1);
        if length % 4 == 0 {
            fits.push(Fit::Turned(turned_row(&lower[..length / 2], &[], members)?));
            fits.push(Fit::Turned(turned_row(&upper[..length / 2], &[], members)?));
        } else {
            fits.push(Fit::Free(wired_row(&lower, members)?));
            fits.push(Fit::TurnOf(2 * block));
        }
    }
    Ok(fits)
}

fn ratio_rows(members: &[Member], active: usize, loose: bool) -> Result<Vec<Fit>, String> {
    let counts: Vec<u32> = members.iter().map(|m| m.fingers).collect();
    let odd = odd_members(members);
    if !loose && odd.len() > 1 {
        return Err(format!(
            "devices {} have odd finger counts: a ratio group centres at most one odd count (design review DR-8)",
            odd.join(", ")
        ));
    }
    if !odd.is_empty() && active % 2 == 0 {
        return Err(format!("an odd finger count needs an odd number of rows, not {active}"));
    }
    if active == 0 {
        return Err("a group needs at least one active row".into());
    }
    let half_rows = active / 2;

    // the middle row's share, odd for an odd device
    let middle: Vec<u32> = if active % 2 == 0 {
        vec![0; counts.len()]
    } else if half_rows == 0 {
        counts.clone()
    } else {
        counts
            .iter()
            .map(|&c| {
                let share = c as f64 / active as f64;
                let picked = if c % 2 == 1 { 2.0 * ((share - 1.0) / 2.0).round() + 1.0 } else { 2.0 * (share / 2.0).round() };
                (picked.max((c % 2) as f64) as u32).min(c)
            })
            .collect()
    };

    let mut fits = Vec::new();
    if half_rows > 0 {
        let half: Vec<u32> = counts.iter().zip(&middle).map(|(c, m)| (c - m) / 2).collect();
        for row in deal(&half, half_rows) {
            fits.push(Fit::Free(wired_row(&interleave(&row, members), members)?));
        }
    }
    if active % 2 == 1 {
        let side: Vec<u32> = middle.iter().map(|m| m / 2).collect();
        let mut extra: Vec<usize> = (0..counts.len()).filter(|&d| middle[d] % 2 == 1).collect();
        extra.sort_by_key(|&d| (counts[d], d));

        // The smallest odd device takes the centre and the others alternate
        // out from it, then each side of the half follows.
        let outward: Vec<usize> = interleave(&side, members).into_iter().rev().collect();
        let (centre, rest) = if extra.len() % 2 == 1 { (vec![extra[0]], &extra[1..]) } else { (Vec::new(), &extra[..]) };
        let mut left: Vec<usize> = rest.iter().step_by(2).copied().collect();
        let mut right: Vec<usize> = rest.iter().skip(1).step_by(2).copied().collect();
        left.extend(&outward);
        right.extend(&outward);
        fits.push(Fit::Turned(centred_row(&left, &centre, &right, members)?));
    }
    for r in (0..half_rows).rev() {
        fits.push(Fit::TurnOf(r));
    }
    Ok(fits)
}

pub fn place(kind: GroupKind, members: &[Member], active: usize) -> Result<Placement, String> {
    if members.is_empty() || members.len() > MOST_DEVICES {
        return Err(format!("a group holds 1 to {MOST_DEVICES} devices, not {}", members.len()));
    }
    if let Some(m) = members.iter().find(|m| m.fingers == 0) {
        return Err(format!("device {} has no finger", m.name));
    }
    let fits = match kind {
        GroupKind::Pair => pair_rows(members, active)?,
        GroupKind::Ratio => ratio_rows(members, active, false)?,
        GroupKind::Loose => ratio_rows(members, active, true)?,
    };

    // every row padded with dummies to the widest, turned rows evenly
    let length = |f: &Fit| match f {
        Fit::Free(r) | Fit::Turned(r) => r.slots.len() + 2,
        Fit::TurnOf(_) => 0,
    };
    let mut width = fits.iter().map(length).max().unwrap_or(0);
    if fits.iter().any(|f| matches!(f, Fit::Turned(r) if (width - r.slots.len()) % 2 == 1)) {
        width += 1;
    }
    let mut rows: Vec<Row> = Vec::new();
    for fit in &fits {
        let row = match fit {
            Fit::Free(r) => {
                let spare = width - r.slots.len();
                pad(r, spare / 2, spare - spare / 2)
            }
            Fit::Turned(r) => {
                let spare = width - r.slots.len();
                if spare % 2 == 1 {
                    return Err("rows that are their own turn differ in parity".into());
                }
                pad(r, spare / 2, spare / 2)
            }
            Fit::TurnOf(index) => turned(&rows[*index]),
        };
        rows.push(row);
    }
    let dummy = Row { slots: vec![Slot::Dummy; width], diffusions: Vec::new() };
    rows.insert(0, dummy.clone());
    rows.push(dummy);

    let placement = Placement { kind, members: members.to_vec(), rows };
    placement.check_wiring()?;
    Ok(placement)
}

// Active row counts a group can take, fewest first
pub fn row_choices(kind: GroupKind, members: &[Member]) -> Vec<usize> {
    (1..=MOST_ROWS).filter(|&rows| place(kind, members, rows).is_ok()).collect()
}

// ----------------------------------------------------------------------------
// Centroids and checks
// ----------------------------------------------------------------------------

impl Placement {
    pub fn active_rows(&self) -> impl Iterator<Item = &Row> {
        self.rows[1..self.rows.len() - 1].iter()
    }

    pub fn devices(&self) -> usize {
        self.members.len()
    }

    pub fn width(&self) -> usize {
        self.rows[0].slots.len()
    }

    pub fn breaks(&self) -> usize {
        self.rows.iter().flat_map(|r| &r.slots).filter(|s| **s == Slot::Break).count()
    }

    pub fn placed(&self, device: usize) -> usize {
        self.rows.iter().flat_map(|r| &r.slots).filter(|s| **s == Slot::Device(device)).count()
    }

    // Every finger between its own drain and source, every dummy between two
    // diffusions of one net, every slot of a dummy row a dummy
    pub fn check_wiring(&self) -> Result<(), String> {
        let width = self.width();
        for (y, row) in self.rows.iter().enumerate() {
            if row.slots.len() != width {
                return Err(format!("row {y} has {} slots, not {width}", row.slots.len()));
            }
            let dummy_row = y == 0 || y == self.rows.len() - 1;
            if dummy_row {
                if row.slots.iter().any(|s| *s != Slot::Dummy) || !row.diffusions.is_empty() {
                    return Err(format!("dummy row {y} holds more than dummies"));
                }
                continue;
            }
            if row.diffusions.len() != width + 1 {
                return Err(format!("row {y} has {} diffusions for {width} slots", row.diffusions.len()));
            }
            if row.slots.first() != Some(&Slot::Dummy) || row.slots.last() != Some(&Slot::Dummy) {
                return Err(format!("row {y} does not end in dummies"));
            }
            for (x, slot) in row.slots.iter().enumerate() {
                let (left, right) = (&row.diffusions[x], &row.diffusions[x + 1]);
                match slot {
                    Slot::Device(d) => {
                        let m = &self.members[*d];
                        let ends = [left.as_str(), right.as_str()];
                        if ends != [m.drain.as_str(), m.source.as_str()] && ends != [m.source.as_str(), m.drain.as_str()] {
                            return Err(format!("row {y} slot {x}: {} between {left} and {right}", m.name));
                        }
                    }
                    Slot::Dummy if left != right => return Err(format!("row {y} slot {x}: a dummy between {left} and {right}")),
                    _ => {}
                }
            }
        }
        for (d, m) in self.members.iter().enumerate() {
            if self.placed(d) != m.fingers as usize {
                return Err(format!("{} placed {} times for {} fingers", m.name, self.placed(d), m.fingers));
            }
        }
        Ok(())
    }

    // Sums of finger positions, so the test is exact: x in slots, y in rows
    fn sums(&self, device: usize) -> (i64, i64, i64) {
        let (mut count, mut sx, mut sy) = (0, 0, 0);
        for (y, row) in self.rows.iter().enumerate() {
            for (x, slot) in row.slots.iter().enumerate() {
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
        ((self.width() as f64 - 1.0) / 2.0, (self.rows.len() as f64 - 1.0) / 2.0)
    }

    pub fn offset(&self, device: usize) -> (f64, f64) {
        let (x, y) = self.centroid(device);
        let (cx, cy) = self.centre();
        (x - cx, y - cy)
    }

    pub fn is_centred(&self, device: usize) -> bool {
        let (count, sx, sy) = self.sums(device);
        let width = self.width() as i64;
        let height = self.rows.len() as i64;
        count > 0 && 2 * sx == count * (width - 1) && 2 * sy == count * (height - 1)
    }

    pub fn letter(device: usize) -> char {
        (b'A' + device as u8) as char
    }

    pub fn report(&self, name: &str) -> String {
        let mut text = String::new();
        let active = self.rows.len() - 2;
        writeln!(text, "placement of {name}: {:?}, {active} active rows of {} slots", self.kind, self.width()).unwrap();
        writeln!(text, "rows top to bottom, d a dummy finger, | a diffusion break").unwrap();
        for (index, row) in self.rows.iter().enumerate().rev() {
            writeln!(text, "  row {index:<2}  {}", row.text()).unwrap();
        }
        writeln!(text, "diffusion breaks {}", self.breaks()).unwrap();
        let (cx, cy) = self.centre();
        writeln!(text, "centre (slots, rows)         x {cx:8.3}  y {cy:6.3}").unwrap();
        writeln!(text, "device   fingers  centroid x        y   offset x        y").unwrap();
        for (d, m) in self.members.iter().enumerate() {
            let (x, y) = self.centroid(d);
            let (ox, oy) = self.offset(d);
            let letter = Placement::letter(d);
            writeln!(text, "{letter} {:<8} {:>5}  {x:10.3} {y:8.3}  {ox:+9.3} {oy:+8.3}", m.name, m.fingers).unwrap();
        }
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn group(spec: &[(&str, u32, &str, &str)]) -> Vec<Member> {
        spec.iter()
            .map(|(name, fingers, drain, source)| Member { name: name.to_string(), fingers: *fingers, drain: drain.to_string(), source: source.to_string() })
            .collect()
    }

    // every device on its own drain, all on one source
    fn sources(counts: &[u32]) -> Vec<Member> {
        counts
            .iter()
            .enumerate()
            .map(|(d, &n)| Member { name: format!("m{d}"), fingers: n, drain: format!("d{d}"), source: "S".into() })
            .collect()
    }

    // every device apart, so every change of device is a break
    fn apart(counts: &[u32]) -> Vec<Member> {
        counts
            .iter()
            .enumerate()
            .map(|(d, &n)| Member { name: format!("m{d}"), fingers: n, drain: format!("d{d}"), source: format!("s{d}") })
            .collect()
    }

    fn assert_centred(kind: GroupKind, members: &[Member]) {
        let choices = row_choices(kind, members);
        assert!(!choices.is_empty(), "{members:?}");
        for rows in choices {
            let p = place(kind, members, rows).unwrap();
            for d in 0..members.len() {
                assert!(p.is_centred(d), "{:?} rows {rows} device {d}\n{}", members, p.report("t"));
            }
        }
    }

    fn row_text(p: &Placement, y: usize) -> String {
        p.rows[y].text()
    }

    // ------------------------------------------------------------------------
    // Pairs
    // ------------------------------------------------------------------------

    #[test]
    fn every_pair_count_is_centred() {
        for n in (2..=200).step_by(2) {
            assert_centred(GroupKind::Pair, &sources(&[n, n]));
            assert_centred(GroupKind::Pair, &apart(&[n, n]));
        }
    }

    #[test]
    fn pair_rows_are_abba_over_baab() {
        let p = place(GroupKind::Pair, &sources(&[8, 8]), 2).unwrap();
        assert_eq!(row_text(&p, 2), "dABBAABBAd");
        assert_eq!(row_text(&p, 1), "dBAABBAABd");
        assert_eq!(row_text(&p, 0), "dddddddddd");
        assert_eq!(p.breaks(), 0);
        let four = place(GroupKind::Pair, &sources(&[24, 24]), 4).unwrap();
        assert_eq!(row_text(&four, 4), row_text(&four, 2));
        assert_eq!(row_text(&four, 3), row_text(&four, 1));
    }

    #[test]
    fn odd_or_unequal_pair_is_refused() {
        let err = place(GroupKind::Pair, &sources(&[7, 7]), 2).unwrap_err();
        assert!(err.contains("even"), "{err}");
        assert!(check_fingers(7).is_err() && check_fingers(0).is_err() && check_fingers(8).is_ok());
        assert!(place(GroupKind::Pair, &sources(&[4, 6]), 2).is_err());
        assert!(place(GroupKind::Pair, &sources(&[6, 4]), 2).is_err());
        assert!(place(GroupKind::Pair, &sources(&[6, 6]), 4).is_err());
        assert!(place(GroupKind::Pair, &sources(&[6, 6, 6]), 2).is_err());
    }

    // seven a side in two rows: the centroid misses by 1/14 of the row pitch
    #[test]
    fn odd_split_is_off_centre() {
        let members = sources(&[7, 7]);
        let rows: Vec<Row> = [abba(7, 1, 0), abba(7, 0, 1)].iter().map(|r| wired_row(r, &members).unwrap()).collect();
        let mut all = vec![Row { slots: vec![Slot::Dummy; 9], diffusions: Vec::new() }];
        all.extend(rows.iter().map(|r| pad(r, 1, 1)));
        all.push(all[0].clone());
        let p = Placement { kind: GroupKind::Pair, members, rows: all };
        assert!(!p.is_centred(0) || !p.is_centred(1));
    }

    #[test]
    fn cascode_pair_breaks_between_its_sides() {
        let members = group(&[("mpc1", 4, "la", "fp1"), ("mpc2", 4, "na", "fp2")]);
        let p = place(GroupKind::Pair, &members, 2).unwrap();
        assert_eq!(row_text(&p, 2), "dA|BB|Ad");
        assert_eq!(row_text(&p, 1), "dB|AA|Bd");
        assert_eq!(p.breaks(), 4);
        p.check_wiring().unwrap();
        let shared = place(GroupKind::Pair, &sources(&[4, 4]), 2).unwrap();
        assert_eq!(shared.breaks(), 0);
    }

    // ------------------------------------------------------------------------
    // Ratio groups
    // ------------------------------------------------------------------------

    // Every count of two to four devices up to ten fingers with at most one
    // odd, at every row count each group can take
    #[test]
    fn every_ratio_count_is_centred() {
        let mut groups = 0;
        for devices in 2..=4u32 {
            let total = 10u32.pow(devices);
            for code in 0..total {
                let counts: Vec<u32> = (0..devices).map(|d| code / 10u32.pow(d) % 10 + 1).collect();
                if counts.iter().filter(|c| *c % 2 == 1).count() > 1 {
                    continue;
                }
                assert_centred(GroupKind::Ratio, &sources(&counts));
                groups += 1;
            }
        }
        assert!(groups > 2000, "{groups}");
    }

    #[test]
    fn large_ratio_counts_are_centred_with_breaks() {
        for counts in [[66, 28, 28, 28, 7], [18, 16, 16, 16, 4], [8, 8, 4, 4, 2], [131, 2, 4, 60, 90], [1, 2, 2, 2, 2], [2, 2, 2, 2, 3]] {
            assert_centred(GroupKind::Ratio, &apart(&counts));
            assert_centred(GroupKind::Ratio, &sources(&counts));
        }
    }

    #[test]
    fn two_odd_counts_are_refused_by_name() {
        for counts in [[7, 5, 8], [8, 5, 7]] {
            let members = sources(&counts);
            let err = place(GroupKind::Ratio, &members, 3).unwrap_err();
            let names: Vec<String> = members.iter().filter(|m| m.fingers % 2 == 1).map(|m| m.name.clone()).collect();
            assert!(err.contains(&format!("devices {}, {}", names[0], names[1])), "{err}");
            assert!(row_choices(GroupKind::Ratio, &members).is_empty());
        }
    }

    #[test]
    fn odd_device_sits_on_the_middle_slot_in_either_order() {
        for (counts, odd) in [([7, 8], 0), ([8, 7], 1)] {
            let members = apart(&counts);
            for rows in [1, 3] {
                let p = place(GroupKind::Ratio, &members, rows).unwrap();
                let middle = &p.rows[p.rows.len() / 2].slots;
                assert_eq!(middle[middle.len() / 2], Slot::Device(odd), "{}", p.report("t"));
                assert!(p.is_centred(0) && p.is_centred(1));
            }
            assert!(place(GroupKind::Ratio, &members, 2).is_err());
        }
    }

    #[test]
    fn largest_device_is_dealt_first_in_either_order() {
        let forward = place(GroupKind::Ratio, &sources(&[2, 30]), 4).unwrap();
        let backward = place(GroupKind::Ratio, &sources(&[30, 2]), 4).unwrap();
        let swap = |text: String| text.chars().map(|c| match c { 'A' => 'B', 'B' => 'A', c => c }).collect::<String>();
        for y in 0..forward.rows.len() {
            let (f, b) = (row_text(&forward, y), row_text(&backward, y));
            assert_eq!(f.matches('A').count(), b.matches('B').count(), "row {y}: {f} {b}");
            assert_eq!(swap(f).len(), b.len());
        }
        assert!(forward.is_centred(0) && forward.is_centred(1) && backward.is_centred(0) && backward.is_centred(1));
    }

    #[test]
    fn dealing_keeps_devices_and_rows_level() {
        let table = deal(&[13, 5, 2], 2);
        assert_eq!(table.iter().map(|r| r[0]).collect::<Vec<_>>(), vec![6, 7]);
        assert_eq!(table.iter().map(|r| r.iter().sum::<u32>()).collect::<Vec<_>>(), vec![10, 10]);
        let turned = deal(&[2, 5, 13], 2);
        assert_eq!(turned.iter().map(|r| r[2]).collect::<Vec<_>>(), vec![6, 7]);
        assert_eq!(turned.iter().map(|r| r.iter().sum::<u32>()).collect::<Vec<_>>(), vec![10, 10]);
    }

    // whole pairs on a shared source abut on it; lone fingers go to row ends
    #[test]
    fn shared_nets_need_no_break() {
        let members = group(&[("mp1", 8, "fp1", "VDD"), ("mp2", 8, "fp2", "VDD"), ("mpi1", 4, "fp1", "VDD"), ("mpi2", 4, "fp2", "VDD"), ("mpd", 2, "ninj", "VDD")]);
        for rows in row_choices(GroupKind::Ratio, &members).into_iter().filter(|r| r % 2 == 0) {
            let p = place(GroupKind::Ratio, &members, rows).unwrap();
            assert_eq!(p.breaks(), 0, "{}", p.report("t"));
        }
    }

    #[test]
    fn row_end_dummies_share_the_end_diffusion() {
        let p = place(GroupKind::Ratio, &apart(&[6, 4, 3]), 3).unwrap();
        for row in p.active_rows() {
            assert_eq!(row.diffusions[0], row.diffusions[1]);
            let n = row.diffusions.len();
            assert_eq!(row.diffusions[n - 1], row.diffusions[n - 2]);
        }
        let mut broken = p.clone();
        broken.rows[1].diffusions[0] = "elsewhere".into();
        assert!(broken.check_wiring().is_err());
        let mut swapped = p.clone();
        let slot = swapped.rows[1].slots.iter().position(|s| matches!(s, Slot::Device(_))).unwrap();
        swapped.rows[1].diffusions[slot] = "elsewhere".into();
        assert!(swapped.check_wiring().is_err());
    }

    #[test]
    fn turned_row_breaks_fall_in_pairs() {
        let members = apart(&[4, 4, 1]);
        let (devices, wiring) = wire_turned(&[0, 1, 0], &[2], &[0, 1, 0], &members).unwrap();
        assert_eq!(devices, vec![0, 1, 0, 2, 0, 1, 0]);
        let row = assemble(&devices, &wiring, &members);
        let breaks: Vec<usize> = row.slots.iter().enumerate().filter(|(_, s)| **s == Slot::Break).map(|(x, _)| x).collect();
        let n = row.slots.len();
        for x in &breaks {
            assert!(breaks.contains(&(n - 1 - x)), "{breaks:?} of {n}");
        }
        assert_eq!(row.slots[n / 2], Slot::Device(2));
    }

    #[test]
    fn empty_groups_are_refused() {
        assert!(place(GroupKind::Ratio, &[], 1).is_err());
        assert!(place(GroupKind::Ratio, &sources(&[2, 0]), 2).is_err());
        assert!(place(GroupKind::Ratio, &sources(&[2, 2]), 0).is_err());
        assert!(place(GroupKind::Ratio, &sources(&[1]), 3).is_err());
    }

    // ------------------------------------------------------------------------
    // Loose groups
    // ------------------------------------------------------------------------

    #[test]
    fn loose_group_centres_the_smallest_odd_device_in_either_order() {
        for (counts, small, even) in [([1, 3, 5, 4], 0, 3), ([4, 5, 3, 1], 3, 0)] {
            let members = apart(&counts);
            for rows in row_choices(GroupKind::Loose, &members) {
                let p = place(GroupKind::Loose, &members, rows).unwrap();
                assert!(p.is_centred(small), "{}", p.report("t"));
                assert!(p.is_centred(even), "{}", p.report("t"));
                let others = (0..4).filter(|d| *d != small && *d != even);
                assert!(others.clone().all(|d| !p.is_centred(d)), "{}", p.report("t"));
            }
            assert!(place(GroupKind::Ratio, &members, 3).is_err());
        }
    }

    // with two odd devices no slot is the centre of both, so only the even
    // device is exact
    #[test]
    fn loose_group_with_two_odd_devices_centres_the_rest() {
        let members = apart(&[1, 3, 4]);
        for rows in row_choices(GroupKind::Loose, &members) {
            let p = place(GroupKind::Loose, &members, rows).unwrap();
            assert!(p.is_centred(2), "{}", p.report("t"));
            for d in 0..2 {
                let (x, y) = p.offset(d);
                assert!(x.abs() <= 1.5 && y == 0.0, "{}", p.report("t"));
            }
        }
    }

    #[test]
    fn loose_report_gives_every_offset() {
        let p = place(GroupKind::Loose, &apart(&[1, 1, 1]), 1).unwrap();
        let text = p.report("bias");
        assert!(text.contains("offset x"), "{text}");
        let lines: Vec<&str> = text.lines().filter(|l| l.starts_with(['A', 'B', 'C'])).collect();
        assert_eq!(lines.len(), 3, "{text}");
        assert!(lines[0].contains("+0.000"), "{text}");
        assert!(lines[1].contains("-2.000") && lines[2].contains("+2.000"), "{text}");
    }
}
