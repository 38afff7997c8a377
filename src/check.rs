// Layout check of the array

use crate::layout::geom::{Rect, bounding_box};
use crate::layout::rules::{Layer, Purpose};
use crate::size::wiring::Grid;
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsStruct, GdsStructRef};
use std::collections::{BTreeMap, BTreeSet, VecDeque};
use std::path::Path;

pub const ARRAY_CELL: &str = "vm_array";
pub const UNIT_CELL: &str = "vm_unit";
pub const DUMMY_CELL: &str = "vm_dummy";

/// The kit's prBoundary boundary, which holds a tile's outline
const OUTLINE: (i16, i16) = (189, 4);

/// Side of the grid's outline
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Left,
    Right,
    Bottom,
    Top,
}

impl Side {
    fn name(self) -> &'static str {
        match self {
            Side::Left => "left",
            Side::Right => "right",
            Side::Bottom => "bottom",
            Side::Top => "top",
        }
    }

    /// Coordinate that runs along the side
    fn axis(self) -> &'static str {
        match self {
            Side::Left | Side::Right => "y",
            Side::Bottom | Side::Top => "x",
        }
    }
}

/// Break in the guard ring
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Gap {
    /// Straight break out from one side, with its span along that side in nm
    Straight { side: Side, from: i64, to: i64 },
    /// Bent break, by the cell where free space last stays inside the ring
    Bent { place: &'static str, cell: Rect },
}

/// How the guard ring stands around the grid's outline
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Closure {
    Closed,
    Missing,
    /// Bounding box of the ring's area inside the outline
    Overlaps(Rect),
    /// Bounding box of a ring that does not hold the outline
    Apart(Rect),
    Open(Vec<Gap>),
}

/// Outcome of the check: one line per class that held, one per finding
#[derive(Debug, Default)]
pub struct Verdict {
    pub held: Vec<String>,
    pub findings: Vec<String>,
}

impl Verdict {
    pub fn passed(&self) -> bool {
        self.findings.is_empty()
    }

    pub fn report(&self) -> String {
        self.held.iter().chain(&self.findings).map(|line| format!("{line}\n")).collect()
    }
}

/// Micrometres from nanometres, with one to three decimals
pub fn um(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    let trimmed = text.trim_end_matches('0');
    if trimmed.ends_with('.') { format!("{trimmed}0") } else { trimmed.to_string() }
}

/// Active grid from the sizing's [block.grid] table alone
pub fn read_grid(path: &Path) -> Result<Grid, String> {
    let shown = path.display();
    let text = std::fs::read_to_string(path).map_err(|e| format!("{shown}: cannot read the sizing file: {e}"))?;
    let table: toml::Table = toml::from_str(&text).map_err(|e| format!("{shown}: {}", e.to_string().trim_end()))?;
    let grid = table
        .get("block")
        .and_then(|block| block.get("grid"))
        .and_then(|grid| grid.as_table())
        .ok_or_else(|| format!("{shown}: the sizing has no [block.grid] table; write it with quevra size vm"))?;

    // read each count as a whole number of at least one
    let count = |key: &str| -> Result<usize, String> {
        let value = grid.get(key).ok_or_else(|| format!("{shown}: block.grid.{key} is missing"))?;
        match value.as_integer() {
            Some(n) if n >= 1 => usize::try_from(n).map_err(|_| format!("{shown}: block.grid.{key} = {n} is too large")),
            Some(n) => Err(format!("{shown}: block.grid.{key} = {n} must be at least 1")),
            None => Err(format!("{shown}: block.grid.{key} = {value} is not a whole number")),
        }
    };
    Ok(Grid { active_rows: count("active_rows")?, active_columns: count("active_columns")? })
}

/// Check the written array against the grid of a sizing file
pub fn vm(gds: &Path, sizing: &Path) -> Result<Verdict, String> {
    let grid = read_grid(sizing)?;
    let shown = gds.display().to_string();
    let bytes = std::fs::read(gds).map_err(|e| format!("{shown}: cannot read the GDS: {e}"))?;

    // catch the parser's panics too, because gds21 panics on some malformed dates
    let library = std::panic::catch_unwind(move || GdsLibrary::from_bytes(bytes))
        .map_err(|_| format!("{shown}: cannot parse the GDS: the parser stopped on a malformed record"))?
        .map_err(|e| format!("{shown}: cannot parse the GDS: {e}"))?;
    check(&library, &grid, &shown)
}

/// Check the dummy ring and the guard ring of a library's array
///
/// Every finding starts with `file`, the name the library was read from.
pub fn check(library: &GdsLibrary, grid: &Grid, file: &str) -> Result<Verdict, String> {
    let db_unit = library.units.db_unit();
    if (db_unit / 1e-9 - 1.0).abs() > 1e-6 {
        return Err(format!("{file}: the database unit is {db_unit:e} m, not 1 nm"));
    }
    let array = structure(library, ARRAY_CELL, file)?;
    let unit = structure(library, UNIT_CELL, file)?;
    let dummy = structure(library, DUMMY_CELL, file)?;

    // take the pitch from the tiles' outlines
    let unit_outline = outline(unit, file)?.ok_or_else(|| format!("{file}: {UNIT_CELL} has no prBoundary (189/4) outline"))?;
    let dummy_outline = outline(dummy, file)?.ok_or_else(|| format!("{file}: {DUMMY_CELL} has no prBoundary (189/4) outline"))?;
    let pitch = (unit_outline.width(), unit_outline.height());
    if (dummy_outline.width(), dummy_outline.height()) != pitch {
        return Err(format!(
            "{file}: {DUMMY_CELL}'s outline is {} x {} um, not the {} x {} um of {UNIT_CELL}",
            um(dummy_outline.width()),
            um(dummy_outline.height()),
            um(pitch.0),
            um(pitch.1)
        ));
    }

    // require the dummy to draw the unit's device rows, not only its outline
    let mut rows_held = Vec::new();
    for layer in [Layer::Activ, Layer::GatPoly] {
        let (own, drawn) = (devices_drawn(unit, layer, file)?, devices_drawn(dummy, layer, file)?);
        if own.is_empty() {
            return Ok(Verdict { held: Vec::new(), findings: vec![format!("{file}: {UNIT_CELL} draws no {layer:?} rectangles, so it has no device rows to check")] });
        }
        if own != drawn {
            return Ok(Verdict { held: Vec::new(), findings: vec![rows_finding(layer, &own, &drawn, file)] });
        }
        rows_held.push(format!("{} {layer:?}", own.len()));
    }

    // collect the references and the ring's layers at the top level
    let mut references = Vec::new();
    let mut activ = Vec::new();
    let mut psd = Vec::new();
    for element in &array.elems {
        match element {
            GdsElement::GdsStructRef(reference) => references.push(reference),
            GdsElement::GdsArrayRef(reference) => {
                return Err(format!("{file}: {ARRAY_CELL} places {} by an array reference (AREF), which is not read; place tiles by SREF", reference.name));
            }
            GdsElement::GdsBoundary(boundary) => {
                let target = if drawn(Layer::Activ) == (boundary.layer, boundary.datatype) {
                    &mut activ
                } else if drawn(Layer::PSd) == (boundary.layer, boundary.datatype) {
                    &mut psd
                } else {
                    continue;
                };
                target.push(
                    rectangle(boundary)
                        .ok_or_else(|| format!("{file}: {ARRAY_CELL}: a boundary on {}/{} is not a rectangle", boundary.layer, boundary.datatype))?,
                );
            }
            GdsElement::GdsPath(path) if ring_layer(path.layer, path.datatype) => {
                return Err(format!("{file}: {ARRAY_CELL}: a path on {}/{} is not read; draw the guard ring as rectangles", path.layer, path.datatype));
            }
            GdsElement::GdsBox(shape) if ring_layer(shape.layer, shape.boxtype) => {
                return Err(format!("{file}: {ARRAY_CELL}: a box on {}/{} is not read; draw the guard ring as rectangles", shape.layer, shape.boxtype));
            }
            _ => {}
        }
    }

    // place every reference's outline
    let mut units = Vec::new();
    let mut dummies = Vec::new();
    let mut others = Vec::new();
    for reference in references {
        let name = reference.name.as_str();
        if name == UNIT_CELL {
            units.push(placed(unit_outline, reference, file)?);
        } else if name == DUMMY_CELL {
            dummies.push(placed(dummy_outline, reference, file)?);
        } else {
            let cell = library
                .structs
                .iter()
                .find(|s| s.name == name)
                .ok_or_else(|| format!("{file}: {ARRAY_CELL} references {name}, which the library does not hold"))?;
            if let Some(shape) = outline(cell, file)? {
                others.push((name, placed(shape, reference, file)?));
            }
        }
    }

    let mut verdict = Verdict::default();
    verdict.held.push(format!("layoutcheck: {DUMMY_CELL} draws the {} rectangles of {UNIT_CELL}'s device rows", rows_held.join(" and ")));
    let (rows, columns) = (grid.active_rows, grid.active_columns);
    let (origin, empty) = match lattice(&units, pitch, grid) {
        Ok(found) => found,
        Err(reason) => {
            verdict.findings.push(format!(
                "{file}: the {} {UNIT_CELL} references do not form the {rows} x {columns} active grid at the {} x {} um pitch: {reason}",
                units.len(),
                um(pitch.0),
                um(pitch.1)
            ));
            verdict.findings.push(format!("{file}: the dummy ring and the guard ring are not checked without the active grid"));
            return Ok(verdict);
        }
    };
    // take the spares' slots from the centroid order of the grid
    let order = match crate::centroid::order(rows, columns) {
        Ok(order) => order,
        Err(reason) => {
            verdict.findings.push(format!("{file}: the spare slots are not known: {reason}"));
            return Ok(verdict);
        }
    };
    let spares: Vec<(usize, usize)> =
        (1..=rows).flat_map(|r| (1..=columns).map(move |c| (r, c))).filter(|&(r, c)| order[r - 1][c - 1] == crate::centroid::Group::Spare).collect();
    let unfilled: Vec<&(usize, usize)> = empty.iter().filter(|slot| !spares.contains(slot)).collect();
    for (r, c) in &unfilled {
        verdict.findings.push(format!("{file}: active slot (row {r}, column {c}) holds no {UNIT_CELL}"));
    }
    let taken_spares: Vec<&(usize, usize)> = spares.iter().filter(|slot| !empty.contains(slot)).collect();
    for (r, c) in &taken_spares {
        verdict.findings.push(format!("{file}: spare slot (row {r}, column {c}) holds a {UNIT_CELL}"));
    }
    if unfilled.is_empty() && taken_spares.is_empty() {
        verdict.held.push(format!(
            "layoutcheck: {} {UNIT_CELL} tiles form the {rows} x {columns} active grid at a {} x {} um pitch, with its {} spares",
            units.len(),
            um(pitch.0),
            um(pitch.1),
            spares.len()
        ));
    }
    let slots = Slots { origin, pitch, rows: rows + 2, columns: columns + 2 };
    dummy_ring(&slots, &spares, &dummies, &others, file, &mut verdict);
    match guard_ring(&activ, &psd, slots.outline(), file) {
        Ok(line) => verdict.held.push(line),
        Err(findings) => verdict.findings.extend(findings),
    }
    Ok(verdict)
}

/// Line of a filled dummy ring, or a finding for every slot that is not, then a finding for every dummy off the ring
///
/// A spare slot of the active grid holds a dummy too, and is checked like a ring slot.
fn dummy_ring(slots: &Slots, spares: &[(usize, usize)], dummies: &[Rect], others: &[(&str, Rect)], file: &str, verdict: &mut Verdict) {
    // fill the ring slots with dummies
    let mut filled: BTreeMap<(usize, usize), usize> = BTreeMap::new();
    let mut misplaced = Vec::new();
    for tile in dummies {
        let at = format!("{DUMMY_CELL} at x = {}, y = {} um", um(tile.x0), um(tile.y0));
        if intersection(tile, &slots.outline()).is_none() {
            misplaced.push(format!("{file}: {at} lies outside the grid"));
            continue;
        }
        match slots.find(tile) {
            None => misplaced.push(format!("{file}: {at} is off the grid's lattice")),
            Some((r, c)) if slots.is_ring(r, c) || spares.contains(&(r, c)) => *filled.entry((r, c)).or_default() += 1,
            Some((r, c)) => misplaced.push(format!("{file}: active slot (row {r}, column {c}) holds a {DUMMY_CELL}")),
        }
    }
    let ring_slots: Vec<(usize, usize)> = (0..slots.rows).flat_map(|r| (0..slots.columns).map(move |c| (r, c))).filter(|&(r, c)| slots.is_ring(r, c)).collect();
    let mut dummy_findings = Vec::new();
    for &(r, c) in spares {
        match filled.get(&(r, c)).copied().unwrap_or(0) {
            0 => dummy_findings.push(format!("{file}: spare slot (row {r}, column {c}) holds no {DUMMY_CELL}")),
            1 => {}
            n => dummy_findings.push(format!("{file}: spare slot (row {r}, column {c}) holds {n} {DUMMY_CELL} references")),
        }
    }
    for &(r, c) in &ring_slots {
        match filled.get(&(r, c)).copied().unwrap_or(0) {
            0 => dummy_findings.push(format!("{file}: dummy slot (row {r}, column {c}) holds no {DUMMY_CELL}")),
            1 => {}
            n => dummy_findings.push(format!("{file}: dummy slot (row {r}, column {c}) holds {n} {DUMMY_CELL} references")),
        }
    }

    // refuse any other cell at a ring slot
    for (name, shape) in others {
        for &(r, c) in &ring_slots {
            if intersection(shape, &slots.slot(r, c)).is_some() {
                dummy_findings.push(format!("{file}: dummy slot (row {r}, column {c}) holds a reference of {name}"));
            }
        }
    }
    if dummy_findings.is_empty() {
        verdict.held.push(format!("layoutcheck: {} dummy slots and {} spare slots filled with {DUMMY_CELL}", ring_slots.len(), spares.len()));
    }
    verdict.findings.extend(dummy_findings);
    verdict.findings.extend(misplaced);
}

/// Line of a guard ring closed around the grid's outline, or the findings of one that is not
///
/// The ring is judged on its p+ diffusion, Activ where pSD covers it.
fn guard_ring(activ: &[Rect], psd: &[Rect], whole: Rect, file: &str) -> Result<String, Vec<String>> {
    let diffusion: Vec<Rect> = activ.iter().flat_map(|a| psd.iter().filter_map(move |p| intersection(a, p))).collect();
    let finding = match closure(&diffusion, whole) {
        Closure::Closed => return Ok(format!("layoutcheck: guard ring closed around the {} x {} um grid", um(whole.width()), um(whole.height()))),
        Closure::Missing => format!("{file}: {ARRAY_CELL} has no guard ring (no Activ covered by pSD at its top level)"),
        Closure::Overlaps(inside) => format!(
            "{file}: guard ring overlaps the grid between x = {} and {} um, y = {} and {} um",
            um(inside.x0),
            um(inside.x1),
            um(inside.y0),
            um(inside.y1)
        ),
        Closure::Apart(ring) => format!(
            "{file}: guard ring (x = {} to {} um, y = {} to {} um) does not enclose the grid (x = {} to {} um, y = {} to {} um)",
            um(ring.x0),
            um(ring.x1),
            um(ring.y0),
            um(ring.y1),
            um(whole.x0),
            um(whole.x1),
            um(whole.y0),
            um(whole.y1)
        ),
        Closure::Open(gaps) => {
            return Err(gaps
                .into_iter()
                .map(|gap| match gap {
                    Gap::Straight { side, from, to } => {
                        format!("{file}: guard ring is open on the {} side between {} = {} and {} um", side.name(), side.axis(), um(from), um(to))
                    }
                    Gap::Bent { place, cell } => format!(
                        "{file}: guard ring is open by the {place}, where free space passes x = {} to {} um, y = {} to {} um",
                        um(cell.x0),
                        um(cell.x1),
                        um(cell.y0),
                        um(cell.y1)
                    ),
                })
                .collect());
        }
    };
    Err(vec![finding])
}

/// Slots of the whole grid, row 0 at the bottom and column 0 at the left
struct Slots {
    origin: (i64, i64),
    pitch: (i64, i64),
    rows: usize,
    columns: usize,
}

impl Slots {
    fn slot(&self, r: usize, c: usize) -> Rect {
        let x0 = self.origin.0 + c as i64 * self.pitch.0;
        let y0 = self.origin.1 + r as i64 * self.pitch.1;
        Rect::new(x0, y0, x0 + self.pitch.0, y0 + self.pitch.1)
    }

    fn outline(&self) -> Rect {
        self.slot(0, 0).union(&self.slot(self.rows - 1, self.columns - 1))
    }

    fn is_ring(&self, r: usize, c: usize) -> bool {
        r == 0 || c == 0 || r == self.rows - 1 || c == self.columns - 1
    }

    /// Slot whose outline a tile fills exactly
    fn find(&self, tile: &Rect) -> Option<(usize, usize)> {
        let dx = tile.x0 - self.origin.0;
        let dy = tile.y0 - self.origin.1;
        if (tile.width(), tile.height()) != self.pitch || dx % self.pitch.0 != 0 || dy % self.pitch.1 != 0 {
            return None;
        }
        let (r, c) = (usize::try_from(dy / self.pitch.1).ok()?, usize::try_from(dx / self.pitch.0).ok()?);
        (r < self.rows && c < self.columns).then_some((r, c))
    }
}

/// Lattice origin (the corner of slot (0, 0)) of the active tiles, and the active slots they leave empty
///
/// The origin comes from the lowest and the leftmost active tiles, so an
/// empty active slot is named as long as the bottom active row and the left
/// active column hold a tile each.
fn lattice(units: &[Rect], pitch: (i64, i64), grid: &Grid) -> Result<((i64, i64), Vec<(usize, usize)>), String> {
    let (rows, columns) = (grid.active_rows, grid.active_columns);
    let x0 = units.iter().map(|u| u.x0).min().ok_or("no references")?;
    let y0 = units.iter().map(|u| u.y0).min().ok_or("no references")?;
    let origin = (x0 - pitch.0, y0 - pitch.1);
    let slots = Slots { origin, pitch, rows: rows + 2, columns: columns + 2 };

    // place each active tile in its own slot
    let mut taken = BTreeSet::new();
    for unit in units {
        let at = format!("the {UNIT_CELL} at x = {}, y = {} um", um(unit.x0), um(unit.y0));
        let (r, c) = slots.find(unit).ok_or_else(|| format!("{at} is off the lattice"))?;
        if slots.is_ring(r, c) {
            return Err(format!("{at} lies outside the active grid"));
        }
        if !taken.insert((r, c)) {
            return Err(format!("two {UNIT_CELL} references fill slot (row {r}, column {c})"));
        }
    }
    let empty = (1..=rows).flat_map(|r| (1..=columns).map(move |c| (r, c))).filter(|slot| !taken.contains(slot)).collect();
    Ok((origin, empty))
}

fn structure<'a>(library: &'a GdsLibrary, name: &str, file: &str) -> Result<&'a GdsStruct, String> {
    let mut found = library.structs.iter().filter(|s| s.name == name);
    let first = found.next().ok_or_else(|| format!("{file}: the library holds no structure {name}"))?;
    if found.next().is_some() {
        return Err(format!("{file}: the library holds two structures named {name}"));
    }
    Ok(first)
}

fn drawn(layer: Layer) -> (i16, i16) {
    (layer.gds_layer(), layer.gds_datatype(Purpose::Drawing))
}

fn ring_layer(layer: i16, datatype: i16) -> bool {
    [drawn(Layer::Activ), drawn(Layer::PSd)].contains(&(layer, datatype))
}

/// The one prBoundary rectangle of a cell, if it has one
fn outline(cell: &GdsStruct, file: &str) -> Result<Option<Rect>, String> {
    let boundaries: Vec<&GdsBoundary> = cell
        .elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == OUTLINE => Some(b),
            _ => None,
        })
        .collect();
    match boundaries.as_slice() {
        [] => Ok(None),
        [boundary] => rectangle(boundary).map(Some).ok_or_else(|| format!("{file}: {}: the prBoundary (189/4) outline is not a rectangle", cell.name)),
        more => Err(format!("{file}: {} has {} prBoundary (189/4) outlines, not one", cell.name, more.len())),
    }
}

/// Rectangles of one drawn layer in a tile, sorted; a shape that is not a rectangle is refused
fn devices_drawn(cell: &GdsStruct, layer: Layer, file: &str) -> Result<Vec<Rect>, String> {
    let mut rects = Vec::new();
    for element in &cell.elems {
        if let GdsElement::GdsBoundary(boundary) = element {
            if (boundary.layer, boundary.datatype) == drawn(layer) {
                rects.push(rectangle(boundary).ok_or_else(|| format!("{file}: {}: a {layer:?} boundary is not a rectangle", cell.name))?);
            }
        }
    }
    rects.sort();
    Ok(rects)
}

/// Finding of a dummy whose rectangles on one layer differ from the unit's
///
/// The counts are given when they differ, then the first rectangle of each
/// cell that the other lacks, both lists sorted.
fn rows_finding(layer: Layer, own: &[Rect], drawn: &[Rect], file: &str) -> String {
    // walk both sorted lists for the first rectangle each lacks
    let (mut missing, mut extra) = (None, None);
    let (mut i, mut j) = (0, 0);
    while i < own.len() || j < drawn.len() {
        match (own.get(i), drawn.get(j)) {
            (Some(a), Some(b)) if a == b => (i, j) = (i + 1, j + 1),
            (Some(a), b) if b.is_none_or(|b| a < b) => {
                missing = missing.or(Some(*a));
                i += 1;
            }
            (_, b) => {
                extra = extra.or(b.copied());
                j += 1;
            }
        }
    }

    let mut parts = Vec::new();
    if own.len() != drawn.len() {
        let noun = if drawn.len() == 1 { "rectangle" } else { "rectangles" };
        parts.push(format!("{DUMMY_CELL} draws {} {layer:?} {noun} where {UNIT_CELL} draws {}", drawn.len(), own.len()));
    }
    for (rect, cell, other) in [(missing, UNIT_CELL, DUMMY_CELL), (extra, DUMMY_CELL, UNIT_CELL)] {
        if let Some(rect) = rect {
            parts.push(format!("{layer:?} {} of {cell} has no match in {other}", corners(&rect)));
        }
    }
    format!("{file}: {}, so {DUMMY_CELL} does not hold the unit's device rows", parts.join(", and "))
}

/// Corners of a rectangle in um, to the nanometre
fn corners(rect: &Rect) -> String {
    let at = |nm: i64| format!("{:.3}", nm as f64 / 1000.0);
    format!("{},{} to {},{} um", at(rect.x0), at(rect.y0), at(rect.x1), at(rect.y1))
}

/// Rectangle of a closed five-point boundary, or none if it has another shape
fn rectangle(boundary: &GdsBoundary) -> Option<Rect> {
    let points: Vec<(i64, i64)> = boundary.xy.iter().map(|p| (p.x as i64, p.y as i64)).collect();
    if points.len() != 5 || points[0] != points[4] {
        return None;
    }
    let (x0, x1) = (points.iter().map(|p| p.0).min()?, points.iter().map(|p| p.0).max()?);
    let (y0, y1) = (points.iter().map(|p| p.1).min()?, points.iter().map(|p| p.1).max()?);
    if x0 == x1 || y0 == y1 {
        return None;
    }

    // walk the four corners, each edge along one axis
    let corners = [(x0, y0), (x1, y0), (x1, y1), (x0, y1)];
    let mut seen = Vec::new();
    for pair in points.windows(2) {
        let ((ax, ay), (bx, by)) = (pair[0], pair[1]);
        if !corners.contains(&pair[0]) || (ax != bx) == (ay != by) || seen.contains(&pair[0]) {
            return None;
        }
        seen.push(pair[0]);
    }
    Some(Rect::new(x0, y0, x1, y1))
}

/// Outline of a referenced cell in its parent's coordinates
///
/// Reflection about x comes before the rotation, as GDS defines it. Only
/// quarter turns and no magnification are read.
fn placed(outline: Rect, reference: &GdsStructRef, file: &str) -> Result<Rect, String> {
    let at = format!("{ARRAY_CELL}: the reference of {} at x = {}, y = {} um", reference.name, um(reference.xy.x as i64), um(reference.xy.y as i64));
    let (mut reflected, mut turns) = (false, 0);
    if let Some(strans) = &reference.strans {
        if let Some(mag) = strans.mag.filter(|&m| m != 1.0) {
            return Err(format!("{file}: {at} is magnified by {mag}, which is not read"));
        }
        let angle = strans.angle.unwrap_or(0.0);
        let quarters = angle / 90.0;
        if quarters != quarters.round() {
            return Err(format!("{file}: {at} is rotated by {angle} degrees, which is not read (only multiples of 90 are)"));
        }
        turns = (quarters.round() as i64).rem_euclid(4);
        reflected = strans.reflected;
    }
    let turn = |x: i64, y: i64| {
        let y = if reflected { -y } else { y };
        match turns {
            0 => (x, y),
            1 => (-y, x),
            2 => (-x, -y),
            _ => (y, -x),
        }
    };
    let (ax, ay) = turn(outline.x0, outline.y0);
    let (bx, by) = turn(outline.x1, outline.y1);
    let (dx, dy) = (reference.xy.x as i64, reference.xy.y as i64);
    Ok(Rect::new(ax.min(bx) + dx, ay.min(by) + dy, ax.max(bx) + dx, ay.max(by) + dy))
}

/// Common area of two rectangles, if it is not empty
fn intersection(a: &Rect, b: &Rect) -> Option<Rect> {
    let (x0, y0, x1, y1) = (a.x0.max(b.x0), a.y0.max(b.y0), a.x1.min(b.x1), a.y1.min(b.y1));
    (x0 < x1 && y0 < y1).then(|| Rect::new(x0, y0, x1, y1))
}

/// Closure of a ring of rectangles around an outline
///
/// The plane is cut into cells at every edge of the ring and the outline,
/// with one free cell beyond the ring on each side. Free space spreads from
/// the outline to all eight neighbours, so two pieces that touch only at a
/// corner leave the ring open.
pub fn closure(ring: &[Rect], outline: Rect) -> Closure {
    let Some(bounds) = bounding_box(ring) else {
        return Closure::Missing;
    };
    let inside: Vec<Rect> = ring.iter().filter_map(|r| intersection(r, &outline)).collect();
    if let Some(overlap) = bounding_box(&inside) {
        return Closure::Overlaps(overlap);
    }
    if !bounds.contains(&outline) {
        return Closure::Apart(bounds);
    }

    // cut the plane at every edge
    let xs = cuts(ring.iter().flat_map(|r| [r.x0, r.x1]).chain([outline.x0, outline.x1, bounds.x0 - 1, bounds.x1 + 1]));
    let ys = cuts(ring.iter().flat_map(|r| [r.y0, r.y1]).chain([outline.y0, outline.y1, bounds.y0 - 1, bounds.y1 + 1]));
    let (nx, ny) = (xs.len() - 1, ys.len() - 1);
    let solid: Vec<Vec<bool>> =
        (0..nx).map(|i| (0..ny).map(|j| ring.iter().any(|r| r.x0 <= xs[i] && xs[i + 1] <= r.x1 && r.y0 <= ys[j] && ys[j + 1] <= r.y1)).collect()).collect();
    let index = |cut: &[i64], at: i64| cut.binary_search(&at).expect("outline edges are cuts");
    let (gx0, gx1) = (index(&xs, outline.x0), index(&xs, outline.x1));
    let (gy0, gy1) = (index(&ys, outline.y0), index(&ys, outline.y1));

    // spread free space from the outline
    let mut came_from: Vec<Vec<Option<(usize, usize)>>> = vec![vec![None; ny]; nx];
    let mut queue = VecDeque::from([(gx0, gy0)]);
    came_from[gx0][gy0] = Some((gx0, gy0));
    let mut escape = None;
    while let Some((i, j)) = queue.pop_front() {
        if i == 0 || j == 0 || i == nx - 1 || j == ny - 1 {
            escape = Some((i, j));
            break;
        }
        for (di, dj) in [(-1, 0), (1, 0), (0, -1), (0, 1), (-1, -1), (-1, 1), (1, -1), (1, 1)] {
            let (a, b) = ((i as i64 + di) as usize, (j as i64 + dj) as usize);
            if !solid[a][b] && came_from[a][b].is_none() {
                came_from[a][b] = Some((i, j));
                queue.push_back((a, b));
            }
        }
    }
    let Some(escape) = escape else {
        return Closure::Closed;
    };

    // name straight gaps from each side of the outline outwards
    let free = |i: usize, j: usize| !solid[i][j];
    let mut gaps = Vec::new();
    let sides: [(Side, Vec<bool>, &[i64]); 4] = [
        (Side::Left, (gy0..gy1).map(|j| (0..gx0).all(|i| free(i, j))).collect(), &ys[gy0..=gy1]),
        (Side::Right, (gy0..gy1).map(|j| (gx1..nx).all(|i| free(i, j))).collect(), &ys[gy0..=gy1]),
        (Side::Bottom, (gx0..gx1).map(|i| (0..gy0).all(|j| free(i, j))).collect(), &xs[gx0..=gx1]),
        (Side::Top, (gx0..gx1).map(|i| (gy1..ny).all(|j| free(i, j))).collect(), &xs[gx0..=gx1]),
    ];
    for (side, open, edges) in sides {
        let mut k = 0;
        while k < open.len() {
            if !open[k] {
                k += 1;
                continue;
            }
            let start = k;
            while k < open.len() && open[k] {
                k += 1;
            }
            gaps.push(Gap::Straight { side, from: edges[start], to: edges[k] });
        }
    }

    // otherwise name the last cell before the escape, which no border cell precedes
    if gaps.is_empty() {
        let (i, j) = came_from[escape.0][escape.1].expect("the escape was reached");
        let cell = Rect::new(xs[i], ys[j], xs[i + 1], ys[j + 1]);
        let across = (cell.x1 <= outline.x0, cell.x0 >= outline.x1);
        let along = (cell.y1 <= outline.y0, cell.y0 >= outline.y1);
        let place = match (across, along) {
            ((true, _), (true, _)) => "bottom left corner",
            ((true, _), (_, true)) => "top left corner",
            ((_, true), (true, _)) => "bottom right corner",
            ((_, true), (_, true)) => "top right corner",
            ((true, _), _) => "left side",
            ((_, true), _) => "right side",
            (_, (true, _)) => "bottom side",
            _ => "top side",
        };
        gaps.push(Gap::Bent { place, cell });
    }
    Closure::Open(gaps)
}

/// Sorted distinct coordinates of the cuts
fn cuts(edges: impl Iterator<Item = i64>) -> Vec<i64> {
    let mut cut: Vec<i64> = edges.collect();
    cut.sort_unstable();
    cut.dedup();
    cut
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Outline of a 100 x 57 um grid
    const OUTLINE: Rect = Rect { x0: 0, y0: 0, x1: 100_000, y1: 57_000 };

    /// Four abutting pieces, 2 um wide, 1 um off the outline
    fn ring() -> Vec<Rect> {
        vec![
            Rect::new(-3000, -3000, -1000, 60_000),
            Rect::new(101_000, -3000, 103_000, 60_000),
            Rect::new(-1000, -3000, 101_000, -1000),
            Rect::new(-1000, 58_000, 101_000, 60_000),
        ]
    }

    /// Ring with a window cut out of every piece it crosses
    fn cut(ring: &[Rect], window: Rect) -> Vec<Rect> {
        let mut pieces = Vec::new();
        for r in ring {
            let Some(hole) = intersection(r, &window) else {
                pieces.push(*r);
                continue;
            };
            let parts = [(r.x0, r.y0, hole.x0, r.y1), (hole.x1, r.y0, r.x1, r.y1), (hole.x0, r.y0, hole.x1, hole.y0), (hole.x0, hole.y1, hole.x1, r.y1)];
            pieces.extend(parts.iter().filter(|p| p.0 < p.2 && p.1 < p.3).map(|p| Rect::new(p.0, p.1, p.2, p.3)));
        }
        pieces
    }

    #[test]
    fn closed_ring_holds() {
        let result = closure(&ring(), OUTLINE);
        println!("closure: four abutting pieces: {result:?}");
        assert_eq!(result, Closure::Closed);
    }

    #[test]
    fn gap_on_each_side_is_named() {
        let windows = [
            (Side::Left, Rect::new(-4000, 12_500, 0, 14_000), (12_500, 14_000)),
            (Side::Right, Rect::new(100_000, 30_000, 104_000, 30_500), (30_000, 30_500)),
            (Side::Bottom, Rect::new(40_000, -4000, 41_000, 0), (40_000, 41_000)),
            (Side::Top, Rect::new(99_000, 57_000, 99_700, 61_000), (99_000, 99_700)),
        ];
        for (side, window, (from, to)) in windows {
            let result = closure(&cut(&ring(), window), OUTLINE);
            println!("closure: cut on the {} side: {result:?}", side.name());
            assert_eq!(result, Closure::Open(vec![Gap::Straight { side, from, to }]));
        }
    }

    #[test]
    fn gap_just_past_a_closed_ring_opens_it() {
        // leave 1 nm of the left piece, then cut it through
        let thin = cut(&ring(), Rect::new(-4000, 20_000, -1001, 21_000));
        println!("closure: 1 nm left of the left piece: {:?}", closure(&thin, OUTLINE));
        assert_eq!(closure(&thin, OUTLINE), Closure::Closed);
        let open = cut(&ring(), Rect::new(-4000, 20_000, -1000, 21_000));
        println!("closure: left piece cut through: {:?}", closure(&open, OUTLINE));
        assert_eq!(closure(&open, OUTLINE), Closure::Open(vec![Gap::Straight { side: Side::Left, from: 20_000, to: 21_000 }]));
    }

    #[test]
    fn two_gaps_are_both_named() {
        let twice = cut(&cut(&ring(), Rect::new(-4000, 5000, 0, 6000)), Rect::new(100_000, 40_000, 104_000, 42_000));
        let result = closure(&twice, OUTLINE);
        println!("closure: cuts on the left and right: {result:?}");
        assert_eq!(
            result,
            Closure::Open(vec![Gap::Straight { side: Side::Left, from: 5000, to: 6000 }, Gap::Straight { side: Side::Right, from: 40_000, to: 42_000 }])
        );
    }

    #[test]
    fn overlapping_and_split_pieces_hold() {
        // overlap the corners and split each side in two overlapping halves
        let pieces = vec![
            Rect::new(-3000, -3000, -1000, 30_000),
            Rect::new(-3000, 25_000, -1000, 60_000),
            Rect::new(101_000, -3000, 103_000, 60_000),
            Rect::new(-3000, -3000, 60_000, -1000),
            Rect::new(50_000, -3000, 103_000, -1000),
            Rect::new(-3000, 58_000, 103_000, 60_000),
        ];
        let result = closure(&pieces, OUTLINE);
        println!("closure: overlapping pieces: {result:?}");
        assert_eq!(result, Closure::Closed);
    }

    #[test]
    fn corner_touch_is_open() {
        // the left piece meets the bottom piece at a point only
        let mut pieces = ring();
        pieces[2] = Rect::new(-1000, -5000, 101_000, -3000);
        pieces[1] = Rect::new(101_000, -5000, 103_000, 60_000);
        let result = closure(&pieces, OUTLINE);
        println!("closure: corner touch at (-1.0, -3.0) um: {result:?}");
        let cell = Rect::new(-3000, -5000, -1000, -3000);
        assert_eq!(result, Closure::Open(vec![Gap::Bent { place: "bottom left corner", cell }]));
    }

    #[test]
    fn corner_gap_is_named_without_a_straight_gap() {
        // shorten the left piece and the bottom piece short of the corner
        let mut pieces = ring();
        pieces[0] = Rect::new(-3000, -500, -1000, 60_000);
        pieces[2] = Rect::new(-500, -3000, 101_000, -1000);
        let result = closure(&pieces, OUTLINE);
        println!("closure: corner gap: {result:?}");
        assert!(matches!(result, Closure::Open(ref gaps) if matches!(gaps[..], [Gap::Bent { place: "bottom left corner", .. }])), "{result:?}");
    }

    #[test]
    fn ring_apart_from_the_grid_fails() {
        let small: Vec<Rect> = ring().iter().map(|r| r.moved(200_000, 0)).collect();
        let result = closure(&small, OUTLINE);
        println!("closure: ring beside the grid: {result:?}");
        assert!(matches!(result, Closure::Apart(_)), "{result:?}");
    }

    #[test]
    fn ring_across_the_grid_fails() {
        let mut pieces = ring();
        pieces.push(Rect::new(50_000, -3000, 52_000, 60_000));
        let result = closure(&pieces, OUTLINE);
        println!("closure: a piece across the grid: {result:?}");
        assert_eq!(result, Closure::Overlaps(Rect::new(50_000, 0, 52_000, 57_000)));
    }

    #[test]
    fn no_ring_is_missing() {
        let result = closure(&[], OUTLINE);
        println!("closure: no pieces: {result:?}");
        assert_eq!(result, Closure::Missing);
    }

    #[test]
    fn quarter_turns_and_reflection_place_the_outline() {
        let tile = Rect::new(0, 0, 10_000, 9500);
        let cases = [
            (false, 0.0, Rect::new(5000, 7000, 15_000, 16_500)),
            (false, 90.0, Rect::new(-4500, 7000, 5000, 17_000)),
            (false, 180.0, Rect::new(-5000, -2500, 5000, 7000)),
            (false, 270.0, Rect::new(5000, -3000, 14_500, 7000)),
            (true, 0.0, Rect::new(5000, -2500, 15_000, 7000)),
            (true, 180.0, Rect::new(-5000, 7000, 5000, 16_500)),
        ];
        for (reflected, angle, expected) in cases {
            let reference = GdsStructRef {
                name: UNIT_CELL.to_string(),
                xy: gds21::GdsPoint::new(5000, 7000),
                strans: Some(gds21::GdsStrans { reflected, angle: Some(angle), ..Default::default() }),
                ..Default::default()
            };
            let result = placed(tile, &reference, "test.gds").unwrap();
            println!("placed: reflected {reflected}, {angle} degrees: {result:?}");
            assert_eq!(result, expected);
        }
    }

    #[test]
    fn odd_angle_and_magnification_are_refused() {
        let tile = Rect::new(0, 0, 10_000, 9500);
        for (angle, mag) in [(45.0, None), (90.5, None), (0.0, Some(2.0)), (0.0, Some(0.999))] {
            let reference = GdsStructRef {
                name: DUMMY_CELL.to_string(),
                strans: Some(gds21::GdsStrans { angle: Some(angle), mag, ..Default::default() }),
                ..Default::default()
            };
            let error = placed(tile, &reference, "test.gds").unwrap_err();
            println!("placed: {angle} degrees, magnification {mag:?} refused: {error}");
            assert!(error.starts_with("test.gds: vm_array: the reference of vm_dummy"), "{error}");
        }
    }

    #[test]
    fn first_unmatched_rectangle_of_each_cell_is_named() {
        let own = [Rect::new(0, 0, 130, 1980), Rect::new(2950, 2900, 3080, 4880), Rect::new(5000, 0, 5130, 1980)];
        let moved = [own[0], Rect::new(2955, 2900, 3085, 4880), own[2]];
        let cases = [
            (
                &moved[..],
                "GatPoly 2.950,2.900 to 3.080,4.880 um of vm_unit has no match in vm_dummy, and GatPoly 2.955,2.900 to 3.085,4.880 um of vm_dummy has no match in vm_unit, so",
            ),
            (&own[..1], "vm_dummy draws 1 GatPoly rectangle where vm_unit draws 3, and GatPoly 2.950,2.900 to 3.080,4.880 um of vm_unit"),
            (&own[..2], "vm_dummy draws 2 GatPoly rectangles where vm_unit draws 3, and GatPoly 5.000,0.000 to 5.130,1.980 um of vm_unit has no match in vm_dummy, so"),
            (&[own[0], own[0], own[1], own[2]][..], "draws 4 GatPoly rectangles where vm_unit draws 3, and GatPoly 0.000,0.000 to 0.130,1.980 um of vm_dummy has no match in vm_unit, so"),
        ];
        for (drawn, words) in cases {
            let finding = rows_finding(Layer::GatPoly, &own, drawn, "test.gds");
            println!("rows: {} dummy rectangles: {finding}", drawn.len());
            assert!(finding.starts_with("test.gds: ") && finding.contains(words), "{finding}");
            assert!(finding.ends_with("so vm_dummy does not hold the unit's device rows"), "{finding}");
        }
    }

    #[test]
    fn micrometres_keep_one_to_three_decimals() {
        for (nm, text) in [(12_500, "12.5"), (14_000, "14.0"), (-1000, "-1.0"), (12_345, "12.345"), (0, "0.0")] {
            println!("um: {nm} nm is {}", um(nm));
            assert_eq!(um(nm), text);
        }
    }
}
