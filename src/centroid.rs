// Common-centroid order of the VGA array

use serde::Serialize;

/// Unit cell group of the VGA array: an I or Q magnitude bit (0 to 3), or a spare tied off as a dummy
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize)]
pub enum Group {
    I(u8),
    Q(u8),
    Spare,
}

/// Active slots of the array: 15 I units, 15 Q units and 2 spares
pub const SLOTS: usize = 32;

/// Magnitude bits of each of I and Q
pub const BITS: u8 = 4;

/// Common-centroid order of the array, row-major with row 0 at the bottom
///
/// The slots fall into orbits of four under the two mirror axes of the array,
/// and each orbit takes one bit. The I units of the bit fill one diagonal of
/// the orbit and the Q units the other, so every group of two or more units is
/// made of point-symmetric pairs and the Q units of bits 1 to 3 are the I units
/// mirrored left to right. One orbit holds I0 and Q0 on one diagonal and the
/// two spares on the other. Every assignment of bits to orbits and diagonals is
/// scored (edges within a group, then the spread of each bit over the array,
/// then its xy moment, then edges between I and Q of one bit), and the first
/// best one in a fixed enumeration order is kept.
pub fn order(rows: usize, columns: usize) -> Result<Vec<Vec<Group>>, String> {
    let slots = rows.saturating_mul(columns);
    if slots < SLOTS {
        return Err(format!("a {rows} by {columns} grid has {slots} slots, too few for 30 units and 2 spares"));
    }
    if slots != SLOTS || rows % 2 == 1 || columns % 2 == 1 {
        return Err(format!(
            "a {rows} by {columns} grid cannot be ordered, because the order needs exactly {SLOTS} slots \
             in an even number of rows and of columns"
        ));
    }

    let array = Array::new(rows, columns);
    let mut bits = orbit_bits();
    let mut candidate = vec![Group::Spare; SLOTS];
    let mut best: Option<(Score, Vec<Group>)> = None;

    // score every assignment
    loop {
        for flips in 0..1u32 << bits.len() {
            for zero_first in [true, false] {
                array.fill(&bits, flips, zero_first, &mut candidate);
                let score = array.score(&candidate);
                if best.as_ref().is_none_or(|(kept, _)| score < *kept) {
                    best = Some((score, candidate.clone()));
                }
            }
        }
        if !next_permutation(&mut bits) {
            break;
        }
    }

    let (_, slots) = best.expect("the search visits at least one assignment");
    Ok(slots.chunks(columns).map(<[Group]>::to_vec).collect())
}

/// Centroid of a group in slot units, with slot (r, c) centred at (c + 0.5, r + 0.5)
///
/// A group that is absent from the grid has no centroid and gives NaN.
pub fn centroid(grid: &[Vec<Group>], group: Group) -> (f64, f64) {
    let mut x = 0.0;
    let mut y = 0.0;
    let mut count = 0.0;
    for (r, row) in grid.iter().enumerate() {
        for (c, &slot) in row.iter().enumerate() {
            if slot == group {
                x += c as f64 + 0.5;
                y += r as f64 + 0.5;
                count += 1.0;
            }
        }
    }
    (x / count, y / count)
}

/// Bit of each orbit in ascending order: one orbit for bit 0, and 2^(b - 1) for bit b
fn orbit_bits() -> Vec<u8> {
    let mut bits = vec![0];
    for bit in 1..BITS {
        bits.extend(std::iter::repeat_n(bit, 1 << (bit - 1)));
    }
    bits
}

/// Next permutation in lexicographic order, false after the last
fn next_permutation(values: &mut [u8]) -> bool {
    let Some(pivot) = values.windows(2).rposition(|pair| pair[0] < pair[1]) else {
        return false;
    };
    let successor = values.iter().rposition(|&value| value > values[pivot]).expect("a larger value follows the pivot");
    values.swap(pivot, successor);
    values[pivot + 1..].reverse();
    true
}

/// Figures of a candidate, compared field by field, smaller is better
#[derive(PartialEq, Eq, PartialOrd, Ord)]
struct Score {
    /// edges shared by two units of one group
    clumps: i64,
    /// departure of each bit's x^2 and y^2 sums from its share of the array's
    spread: i64,
    /// xy moment of each I bit, which its Q bit sees with the opposite sign
    skew: i64,
    /// edges shared by the I and Q units of one bit, negated
    interleave: i64,
}

/// Slot geometry of one grid shape, in flat row-major indices
struct Array {
    /// slots of each orbit: one diagonal, then the other
    orbits: Vec<[[usize; 2]; 2]>,
    /// pairs of slots that share an edge
    edges: Vec<(usize, usize)>,
    /// offset of each slot centre from the array centre, in half slots
    offsets: Vec<(i64, i64)>,
    /// sums of x^2 and y^2 over the array
    total: (i64, i64),
}

impl Array {
    fn new(rows: usize, columns: usize) -> Self {
        let index = |r: usize, c: usize| r * columns + c;

        // group slots into mirror orbits
        let mut orbits = Vec::new();
        for r in 0..rows / 2 {
            for c in 0..columns / 2 {
                let (opposite_row, opposite_column) = (rows - 1 - r, columns - 1 - c);
                orbits.push([
                    [index(r, c), index(opposite_row, opposite_column)],
                    [index(r, opposite_column), index(opposite_row, c)],
                ]);
            }
        }

        // list neighbours
        let mut edges = Vec::new();
        for r in 0..rows {
            for c in 0..columns {
                if c + 1 < columns {
                    edges.push((index(r, c), index(r, c + 1)));
                }
                if r + 1 < rows {
                    edges.push((index(r, c), index(r + 1, c)));
                }
            }
        }

        // measure offsets
        let offsets: Vec<(i64, i64)> = (0..rows * columns)
            .map(|i| {
                let (r, c) = ((i / columns) as i64, (i % columns) as i64);
                (2 * c + 1 - columns as i64, 2 * r + 1 - rows as i64)
            })
            .collect();
        let total = offsets.iter().fold((0, 0), |(xx, yy), (x, y)| (xx + x * x, yy + y * y));

        Array { orbits, edges, offsets, total }
    }

    /// Candidate for bits per orbit, the I diagonal of each orbit from flips, and the place of I0
    fn fill(&self, bits: &[u8], flips: u32, zero_first: bool, slots: &mut [Group]) {
        for (k, (&bit, orbit)) in bits.iter().zip(&self.orbits).enumerate() {
            let flip = (flips >> k & 1) as usize;
            let (inner, outer) = (orbit[flip], orbit[1 - flip]);
            if bit == 0 {
                let (i0, q0) = if zero_first { (inner[0], inner[1]) } else { (inner[1], inner[0]) };
                slots[i0] = Group::I(0);
                slots[q0] = Group::Q(0);
                slots[outer[0]] = Group::Spare;
                slots[outer[1]] = Group::Spare;
            } else {
                slots[inner[0]] = Group::I(bit);
                slots[inner[1]] = Group::I(bit);
                slots[outer[0]] = Group::Q(bit);
                slots[outer[1]] = Group::Q(bit);
            }
        }
    }

    fn score(&self, slots: &[Group]) -> Score {
        let mut score = Score { clumps: 0, spread: 0, skew: 0, interleave: 0 };

        // count shared edges
        for &(a, b) in &self.edges {
            match (slots[a], slots[b]) {
                (Group::I(m), Group::I(n)) | (Group::Q(m), Group::Q(n)) if m == n && m > 0 => score.clumps += 1,
                (Group::I(m), Group::Q(n)) | (Group::Q(m), Group::I(n)) if m == n && m > 0 => score.interleave -= 1,
                _ => {}
            }
        }

        // sum moments of the I bits
        // The Q bits mirror the I bits left to right, so they have the same x^2 and y^2 sums.
        let mut moments = [(0i64, 0i64, 0i64, 0i64); BITS as usize];
        for (slot, &(x, y)) in slots.iter().zip(&self.offsets) {
            if let Group::I(bit) = *slot {
                let (count, xx, yy, xy) = &mut moments[bit as usize];
                *count += 1;
                *xx += x * x;
                *yy += y * y;
                *xy += x * y;
            }
        }

        // weigh the multi-unit bits
        let area = SLOTS as i64;
        for &(count, xx, yy, xy) in &moments[1..] {
            score.spread += (area * xx - count * self.total.0).abs() + (area * yy - count * self.total.1).abs();
            score.skew += xy.abs();
        }
        score
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn label(group: Group) -> String {
        match group {
            Group::I(bit) => format!("I{bit}"),
            Group::Q(bit) => format!("Q{bit}"),
            Group::Spare => "S ".to_string(),
        }
    }

    /// Text map with the top row first
    fn map(grid: &[Vec<Group>]) -> String {
        let lines: Vec<String> = grid
            .iter()
            .rev()
            .map(|row| row.iter().map(|&group| label(group)).collect::<Vec<_>>().join(" "))
            .collect();
        lines.join("\n")
    }

    fn slots_of(grid: &[Vec<Group>], group: Group) -> Vec<(usize, usize)> {
        let mut found = Vec::new();
        for (r, row) in grid.iter().enumerate() {
            for (c, &slot) in row.iter().enumerate() {
                if slot == group {
                    found.push((r, c));
                }
            }
        }
        found
    }

    fn multi_unit_groups() -> Vec<Group> {
        (1..BITS).flat_map(|bit| [Group::I(bit), Group::Q(bit)]).collect()
    }

    #[test]
    fn multi_unit_groups_centre_on_the_array() {
        for (rows, columns) in [(4, 8), (2, 16), (8, 4)] {
            let grid = order(rows, columns).unwrap();
            let centre = (columns as f64 / 2.0, rows as f64 / 2.0);
            println!("{rows} by {columns}, centre {centre:?}\n{}", map(&grid));
            for group in multi_unit_groups() {
                let point = centroid(&grid, group);
                println!("  {} at {point:?}", label(group));
                assert_eq!(point, centre, "{group:?}");
            }
        }
    }

    #[test]
    fn single_units_and_spares_are_point_symmetric() {
        let grid = order(4, 8).unwrap();
        let mirror = |(r, c): (usize, usize)| (3 - r, 7 - c);

        // check I0 against Q0
        let i0 = slots_of(&grid, Group::I(0));
        let q0 = slots_of(&grid, Group::Q(0));
        println!("I0 at {i0:?}, Q0 at {q0:?}");
        assert_eq!((i0.len(), q0.len()), (1, 1));
        assert_eq!(mirror(i0[0]), q0[0]);

        // check the spares
        let spares = slots_of(&grid, Group::Spare);
        println!("spares at {spares:?}");
        assert_eq!(spares.len(), 2);
        assert_eq!(mirror(spares[0]), spares[1]);
    }

    #[test]
    fn counts_follow_the_weights() {
        let grid = order(4, 8).unwrap();
        for bit in 0..BITS {
            let weight = 1 << bit;
            let i = slots_of(&grid, Group::I(bit)).len();
            let q = slots_of(&grid, Group::Q(bit)).len();
            println!("bit {bit}: {i} I units, {q} Q units, weight {weight}");
            assert_eq!((i, q), (weight, weight));
        }
        let spares = slots_of(&grid, Group::Spare).len();
        println!("{spares} spares");
        assert_eq!(spares, 2);
    }

    #[test]
    fn groups_are_spread_and_interleaved() {
        let grid = order(4, 8).unwrap();
        let pairs = (1..BITS).flat_map(|bit| [(Group::I(bit), Group::Q(bit)), (Group::Q(bit), Group::I(bit))]);
        for (group, partner) in pairs {
            for (r, c) in slots_of(&grid, group) {
                let neighbours: Vec<Group> = [(r + 1, c), (r, c + 1), (r.wrapping_sub(1), c), (r, c.wrapping_sub(1))]
                    .into_iter()
                    .filter_map(|(row, column)| grid.get(row)?.get(column).copied())
                    .collect();

                // refuse a shared edge within the group
                assert!(!neighbours.contains(&group), "{group:?} at {:?} touches its own group", (r, c));

                // require a partner of the other phase
                assert!(neighbours.contains(&partner), "{group:?} at {:?} has no {partner:?} beside it", (r, c));
            }
            println!("{}: no shared edge, each unit touches {}", label(group), label(partner));
        }
    }

    #[test]
    fn centroid_finds_an_off_centre_group() {
        // draw I1 at the bottom left and I2 on the point-symmetric corners
        let mut grid = vec![vec![Group::Spare; 8]; 4];
        grid[0][0] = Group::I(1);
        grid[0][1] = Group::I(1);
        for (r, c) in [(0, 7), (3, 0), (1, 6), (2, 1)] {
            grid[r][c] = Group::I(2);
        }
        println!("hand-made grid\n{}", map(&grid));
        let off = centroid(&grid, Group::I(1));
        let on = centroid(&grid, Group::I(2));
        println!("I1 at {off:?}, I2 at {on:?}");
        assert_eq!(off, (1.0, 0.5));
        assert_eq!(on, (4.0, 2.0));

        // swap an I3 unit with a Q2 unit of the computed order
        let mut grid = order(4, 8).unwrap();
        let i3 = slots_of(&grid, Group::I(3))[0];
        let q2 = slots_of(&grid, Group::Q(2))[0];
        grid[i3.0][i3.1] = Group::Q(2);
        grid[q2.0][q2.1] = Group::I(3);
        println!("order with I3 at {i3:?} and Q2 at {q2:?} swapped\n{}", map(&grid));
        for group in [Group::I(3), Group::Q(2)] {
            let point = centroid(&grid, group);
            println!("  {} at {point:?}", label(group));
            assert_ne!(point, (4.0, 2.0), "{group:?}");
        }
    }

    #[test]
    fn sizes_that_cannot_hold_the_array_are_refused() {
        for (rows, columns) in [(3, 8), (4, 7), (0, 8), (1, 32), (6, 8)] {
            let err = order(rows, columns).unwrap_err();
            println!("{rows} by {columns}: {err}");
            assert!(err.contains(&format!("{rows} by {columns}")), "{err}");
        }
    }

    #[test]
    fn order_is_repeatable() {
        let first = order(4, 8).unwrap();
        let second = order(4, 8).unwrap();
        println!("first\n{}\nsecond\n{}", map(&first), map(&second));
        assert_eq!(first, second);
    }
}
