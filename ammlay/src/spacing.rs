//! Wide-line spacing on drawn shapes

use crate::geometry::{um, Nm, Rect, GRID};
use crate::placement::Shape;
use crate::tech::*;
use std::fmt;

/// A space that holds between a line wider than `width` and any other metal edge facing it over a run above `run`.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct WideRule {
    pub layer: Layer,
    pub space: Rule,
    pub width: Rule,
    pub run: Rule,
}

const fn wide(layer: Layer, space: Rule, width: Rule, run: Rule) -> WideRule {
    WideRule { layer, space, width, run }
}

pub const WIDE_RULES: &[WideRule] = &[
    wide(METAL1, M1_E, M1_E_W, M1_E_CR),
    wide(METAL1, M1_F, M1_F_W, M1_F_CR),
    wide(METAL2, MN_E, MN_E_W, MN_E_CR),
    wide(METAL2, MN_F, MN_F_W, MN_F_CR),
    wide(METAL3, MN_E, MN_E_W, MN_E_CR),
    wide(METAL3, MN_F, MN_F_W, MN_F_CR),
    wide(METAL4, MN_E, MN_E_W, MN_E_CR),
    wide(METAL4, MN_F, MN_F_W, MN_F_CR),
    wide(METAL5, MN_E, MN_E_W, MN_E_CR),
    wide(METAL5, MN_F, MN_F_W, MN_F_CR),
    wide(TOPMETAL2, TM2_BR, TM2_BR_W, TM2_BR_CR),
];

/// Layers that every built cell is measured on.
pub const CHECKED: &[Layer] = &[METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2];

/// Most cells of one line's compressed grid; a larger line fails the measurement instead of exhausting memory.
pub const MAX_GRID_CELLS: usize = 20_000_000;

/// Two facing edges closer than their rule: the gap between them over their common run.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Gap {
    pub rule: WideRule,
    pub gap: Nm,
    pub run: Nm,
    pub at: Rect,
}

/// What one rule found: the lines of its layer and the edges of their wide parts that it measured from.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Measured {
    pub rule: WideRule,
    pub lines: usize,
    pub wide_edges: usize,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum SpacingError {
    EmptyCell,
    NoRule(Layer),
    UnknownLayer(WideRule),
    Degenerate { layer: Layer, rect: Rect },
    OffGrid { layer: Layer, rect: Rect },
    TooLarge { layer: Layer, cells: usize },
    TooClose(Gap),
}

fn span(rect: &Rect) -> String {
    format!("({}, {})-({}, {}) um", um(rect.x0), um(rect.y0), um(rect.x1), um(rect.y1))
}

impl fmt::Display for SpacingError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            SpacingError::EmptyCell => write!(f, "wide-line spacing: the cell has no shapes to measure"),
            SpacingError::NoRule(layer) => {
                write!(f, "wide-line spacing: {} is asked for, and no wide-line rule names it", layer.name)
            }
            SpacingError::UnknownLayer(rule) => write!(
                f,
                "{}: its layer {} ({}/{}) is not in the layer map that cells are drawn with",
                rule.space.name, rule.layer.name, rule.layer.number, rule.layer.datatype
            ),
            SpacingError::Degenerate { layer, rect } => {
                write!(f, "wide-line spacing: {} rectangle {} has no area", layer.name, span(rect))
            }
            SpacingError::OffGrid { layer, rect } => {
                write!(f, "wide-line spacing: {} rectangle {} is off the {GRID} nm grid", layer.name, span(rect))
            }
            SpacingError::TooLarge { layer, cells } => write!(
                f,
                "wide-line spacing: a {} line needs {cells} grid cells, more than the {MAX_GRID_CELLS} it can measure",
                layer.name
            ),
            SpacingError::TooClose(found) => write!(
                f,
                "{}: {} lines {} um apart over a run of {} um at {}, below {} um beside a line wider than {} um over a run above {} um",
                found.rule.space.name,
                found.rule.layer.name,
                um(found.gap),
                um(found.run),
                span(&found.at),
                um(found.rule.space.value),
                um(found.rule.width.value),
                um(found.rule.run.value)
            ),
        }
    }
}

/// Side of a boundary edge on which the metal lies.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Facing {
    /// metal below or left of the edge, space above or right
    High,
    /// metal above or right of the edge, space below or left
    Low,
}

/// A straight piece of a line's boundary, at `at` across the axis and from `from` to `to` along it.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
struct Edge {
    at: Nm,
    from: Nm,
    to: Nm,
}

/// Boundary edges of one layer, vertical and horizontal, by the side their metal lies on.
#[derive(Default)]
struct Edges {
    vertical_high: Vec<Edge>,
    vertical_low: Vec<Edge>,
    horizontal_high: Vec<Edge>,
    horizontal_low: Vec<Edge>,
}

impl Edges {
    fn count(&self) -> usize {
        self.vertical_high.len() + self.vertical_low.len() + self.horizontal_high.len() + self.horizontal_low.len()
    }
}

fn touches(a: &Rect, b: &Rect) -> bool {
    let dx = a.x1.min(b.x1) - a.x0.max(b.x0);
    let dy = a.y1.min(b.y1) - a.y0.max(b.y0);
    dx >= 0 && dy >= 0 && (dx > 0 || dy > 0)
}

fn find(parent: &mut [usize], mut k: usize) -> usize {
    while parent[k] != k {
        parent[k] = parent[parent[k]];
        k = parent[k];
    }
    k
}

/// Groups rectangles that overlap or share a piece of edge into lines.
fn lines(rects: &[Rect]) -> Vec<Vec<Rect>> {
    let mut order: Vec<usize> = (0..rects.len()).collect();
    order.sort_by_key(|&k| rects[k].x0);
    let mut parent: Vec<usize> = (0..rects.len()).collect();

    // join each rectangle to the later ones that reach it
    for (position, &i) in order.iter().enumerate() {
        for &j in &order[position + 1..] {
            if rects[j].x0 > rects[i].x1 {
                break;
            }
            if touches(&rects[i], &rects[j]) {
                let (root_i, root_j) = (find(&mut parent, i), find(&mut parent, j));
                parent[root_i.max(root_j)] = root_i.min(root_j);
            }
        }
    }

    // collect the groups in the order of their first rectangle
    let mut groups: Vec<Vec<Rect>> = Vec::new();
    let mut slot = vec![usize::MAX; rects.len()];
    for k in 0..rects.len() {
        let root = find(&mut parent, k);
        if slot[root] == usize::MAX {
            slot[root] = groups.len();
            groups.push(Vec::new());
        }
        groups[slot[root]].push(rects[k]);
    }
    groups
}

fn sorted_unique(mut values: Vec<Nm>) -> Vec<Nm> {
    values.sort_unstable();
    values.dedup();
    values
}

fn position(values: &[Nm], value: Nm) -> usize {
    values.binary_search(&value).expect("a coordinate of the grid")
}

/// Cells of a compressed grid, with a flag for each.
struct Grid {
    xs: Vec<Nm>,
    ys: Vec<Nm>,
    cells: Vec<bool>,
}

impl Grid {
    fn columns(&self) -> usize {
        self.xs.len() - 1
    }

    fn rows(&self) -> usize {
        self.ys.len() - 1
    }

    fn get(&self, i: usize, j: usize) -> bool {
        self.cells[j * self.columns() + i]
    }

    /// Marks every cell that one of `rects` covers, each rectangle on the grid's coordinates.
    fn cover(xs: Vec<Nm>, ys: Vec<Nm>, rects: impl Iterator<Item = (usize, usize, usize, usize)>) -> Grid {
        let (columns, rows) = (xs.len() - 1, ys.len() - 1);
        let mut sums = vec![0_i32; (columns + 1) * (rows + 1)];
        for (i0, i1, j0, j1) in rects {
            sums[j0 * (columns + 1) + i0] += 1;
            sums[j0 * (columns + 1) + i1] -= 1;
            sums[j1 * (columns + 1) + i0] -= 1;
            sums[j1 * (columns + 1) + i1] += 1;
        }

        // sum along rows, then along columns
        for j in 0..=rows {
            for i in 1..=columns {
                sums[j * (columns + 1) + i] += sums[j * (columns + 1) + i - 1];
            }
        }
        for j in 1..=rows {
            for i in 0..=columns {
                sums[j * (columns + 1) + i] += sums[(j - 1) * (columns + 1) + i];
            }
        }
        let mut cells = vec![false; columns * rows];
        for j in 0..rows {
            for i in 0..columns {
                cells[j * columns + i] = sums[j * (columns + 1) + i] > 0;
            }
        }
        Grid { xs, ys, cells }
    }
}

/// The metal of one line on the grid of its own coordinates.
fn metal_grid(layer: Layer, rects: &[Rect]) -> Result<Grid, SpacingError> {
    let xs = sorted_unique(rects.iter().flat_map(|r| [r.x0, r.x1]).collect());
    let ys = sorted_unique(rects.iter().flat_map(|r| [r.y0, r.y1]).collect());
    let cells = (xs.len() - 1).saturating_mul(ys.len() - 1);
    if cells > MAX_GRID_CELLS {
        return Err(SpacingError::TooLarge { layer, cells });
    }
    let spans: Vec<_> = rects
        .iter()
        .map(|r| (position(&xs, r.x0), position(&xs, r.x1), position(&ys, r.y0), position(&ys, r.y1)))
        .collect();
    Ok(Grid::cover(xs, ys, spans.into_iter()))
}

/// The cells of `metal` that lie in some square of metal wider than `width`.
///
/// The square's side is `width` + 1 nm, so that a line of exactly `width` holds none; every drawn
/// coordinate is on the 5 nm grid, so no line fits such a square exactly.
fn wide_grid(metal: &Grid, width: Nm, layer: Layer) -> Result<Grid, SpacingError> {
    let side = width + 1;
    let (columns, rows) = (metal.columns(), metal.rows());
    let (x0, x1, y0, y1) = (metal.xs[0], metal.xs[columns], metal.ys[0], metal.ys[rows]);
    let mut wide = Grid { xs: metal.xs.clone(), ys: metal.ys.clone(), cells: vec![false; columns * rows] };
    if x1 - x0 < side || y1 - y0 < side {
        return Ok(wide);
    }

    // Bar the lower left corners of squares that would hold a gap. A gap cell (a, b) x (c, d) bars the
    // open box (a - side, b) x (c - side, d), and the line's bounds keep corners in [x0, x1 - side] x [y0, y1 - side].
    let mut bars = Vec::new();
    for j in 0..rows {
        for i in 0..columns {
            if !metal.get(i, j) {
                bars.push((metal.xs[i] - side, metal.xs[i + 1], metal.ys[j] - side, metal.ys[j + 1]));
            }
        }
    }
    let clamp_x = |v: Nm| v.clamp(x0, x1 - side);
    let clamp_y = |v: Nm| v.clamp(y0, y1 - side);
    let corner_xs = sorted_unique(bars.iter().flat_map(|b| [clamp_x(b.0), clamp_x(b.1)]).chain([x0, x1 - side]).collect());
    let corner_ys = sorted_unique(bars.iter().flat_map(|b| [clamp_y(b.2), clamp_y(b.3)]).chain([y0, y1 - side]).collect());
    let cells = corner_xs.len().saturating_mul(corner_ys.len());
    if cells > MAX_GRID_CELLS {
        return Err(SpacingError::TooLarge { layer, cells });
    }
    let spans: Vec<_> = bars
        .iter()
        .map(|b| {
            let (i0, i1) = (position(&corner_xs, clamp_x(b.0)), position(&corner_xs, clamp_x(b.1)));
            let (j0, j1) = (position(&corner_ys, clamp_y(b.2)), position(&corner_ys, clamp_y(b.3)));
            (i0, i1, j0, j1)
        })
        .collect();
    if corner_xs.len() < 2 || corner_ys.len() < 2 {
        return Ok(wide);
    }
    let barred = Grid::cover(corner_xs, corner_ys, spans.into_iter());

    // count the free corner cells in prefix sums
    let (corner_columns, corner_rows) = (barred.columns(), barred.rows());
    let mut free = vec![0_i64; (corner_columns + 1) * (corner_rows + 1)];
    for j in 0..corner_rows {
        for i in 0..corner_columns {
            let own = i64::from(!barred.get(i, j));
            free[(j + 1) * (corner_columns + 1) + i + 1] = own + free[j * (corner_columns + 1) + i + 1]
                + free[(j + 1) * (corner_columns + 1) + i]
                - free[j * (corner_columns + 1) + i];
        }
    }
    let free_in = |i0: usize, i1: usize, j0: usize, j1: usize| {
        free[j1 * (corner_columns + 1) + i1] - free[j0 * (corner_columns + 1) + i1] - free[j1 * (corner_columns + 1) + i0]
            + free[j0 * (corner_columns + 1) + i0]
    };

    // mark a metal cell wide when a free corner lies within one side below and left of its centre
    for j in 0..rows {
        for i in 0..columns {
            if !metal.get(i, j) {
                continue;
            }
            let (centre_x, centre_y) = (metal.xs[i] + metal.xs[i + 1], metal.ys[j] + metal.ys[j + 1]);
            let range = |coordinates: &[Nm], centre: Nm| {
                // take the corner cells that meet [centre - side, centre], in doubled units
                let low = coordinates.partition_point(|&c| 2 * c < centre - 2 * side);
                let first = low.saturating_sub(1);
                let last = coordinates.partition_point(|&c| 2 * c <= centre);
                (first, last.min(coordinates.len() - 1))
            };
            let (i0, i1) = range(&barred.xs, centre_x);
            let (j0, j1) = range(&barred.ys, centre_y);
            if i1 > i0 && j1 > j0 && free_in(i0, i1, j0, j1) > 0 {
                wide.cells[j * columns + i] = true;
            }
        }
    }
    Ok(wide)
}

/// Joins pieces that continue each other on one line of the axis.
fn join(mut pieces: Vec<Edge>) -> Vec<Edge> {
    pieces.sort_unstable();
    let mut joined: Vec<Edge> = Vec::new();
    for piece in pieces {
        match joined.last_mut() {
            Some(last) if last.at == piece.at && last.to == piece.from => last.to = piece.to,
            _ => joined.push(piece),
        }
    }
    joined
}

/// Boundary edges of `metal` where the cell on the metal side is flagged in `keep`.
fn boundary(metal: &Grid, keep: &Grid) -> Edges {
    let (columns, rows) = (metal.columns(), metal.rows());
    let inside = |i: isize, j: isize| {
        i >= 0 && j >= 0 && (i as usize) < columns && (j as usize) < rows && metal.get(i as usize, j as usize)
    };
    let kept = |i: isize, j: isize| keep.get(i as usize, j as usize);
    let mut edges = Edges::default();

    // walk the vertical grid lines, then the horizontal ones
    for j in 0..rows as isize {
        for i in 0..=columns as isize {
            let (left, right) = (inside(i - 1, j), inside(i, j));
            let edge = Edge { at: metal.xs[i as usize], from: metal.ys[j as usize], to: metal.ys[j as usize + 1] };
            if left && !right && kept(i - 1, j) {
                edges.vertical_high.push(edge);
            } else if right && !left && kept(i, j) {
                edges.vertical_low.push(edge);
            }
        }
    }
    for i in 0..columns as isize {
        for j in 0..=rows as isize {
            let (below, above) = (inside(i, j - 1), inside(i, j));
            let edge = Edge { at: metal.ys[j as usize], from: metal.xs[i as usize], to: metal.xs[i as usize + 1] };
            if below && !above && kept(i, j - 1) {
                edges.horizontal_high.push(edge);
            } else if above && !below && kept(i, j) {
                edges.horizontal_low.push(edge);
            }
        }
    }
    edges
}

/// Adds one line's edges to a layer's.
fn extend(all: &mut Edges, more: Edges) {
    all.vertical_high.extend(more.vertical_high);
    all.vertical_low.extend(more.vertical_low);
    all.horizontal_high.extend(more.horizontal_high);
    all.horizontal_low.extend(more.horizontal_low);
}

fn joined(edges: Edges) -> Edges {
    Edges {
        vertical_high: join(edges.vertical_high),
        vertical_low: join(edges.vertical_low),
        horizontal_high: join(edges.horizontal_high),
        horizontal_low: join(edges.horizontal_low),
    }
}

/// The closest pair of a wide edge and a metal edge facing it across space, over a run above `run`.
fn closest(wide: &[Edge], facing: Facing, others: &[Edge], rule: WideRule, vertical: bool) -> Option<Gap> {
    let mut found: Option<Gap> = None;
    for edge in wide {
        // find the metal edges across the space, nearer than the rule
        let (low, high) = match facing {
            Facing::High => (edge.at + 1, edge.at + rule.space.value - 1),
            Facing::Low => (edge.at - rule.space.value + 1, edge.at - 1),
        };
        let first = others.partition_point(|o| o.at < low);
        for other in others[first..].iter().take_while(|o| o.at <= high) {
            let run = edge.to.min(other.to) - edge.from.max(other.from);
            if run <= rule.run.value {
                continue;
            }
            let gap = (other.at - edge.at).abs();
            let (near, far) = (edge.at.min(other.at), edge.at.max(other.at));
            let (from, to) = (edge.from.max(other.from), edge.to.min(other.to));
            let at = if vertical { Rect::new(near, from, far, to) } else { Rect::new(from, near, to, far) };
            if found.is_none_or(|f| (gap, at) < (f.gap, f.at)) {
                found = Some(Gap { rule, gap, run, at });
            }
        }
    }
    found
}

/// Checks that every asked layer has a rule, and that every rule's layer is one that cells are drawn on.
fn check_rules(layers: &[Layer], rules: &[WideRule]) -> Result<(), SpacingError> {
    for rule in rules {
        if !LAYERS.contains(&rule.layer) {
            return Err(SpacingError::UnknownLayer(*rule));
        }
    }
    for layer in layers {
        if !rules.iter().any(|r| r.layer == *layer) {
            return Err(SpacingError::NoRule(*layer));
        }
    }
    Ok(())
}

/// Measures `rules` on the asked `layers` of the drawn shapes.
///
/// Fails on an empty cell, on a layer without a rule or a rule without a known layer, on an empty
/// or off-grid rectangle, and on the closest pair of facing edges below its rule.
pub fn measure(shapes: &[Shape], layers: &[Layer], rules: &[WideRule]) -> Result<Vec<Measured>, SpacingError> {
    check_rules(layers, rules)?;
    if shapes.is_empty() {
        return Err(SpacingError::EmptyCell);
    }

    let mut measured = Vec::new();
    let mut worst: Option<Gap> = None;
    for layer in layers {
        // merge the layer's rectangles into lines
        let rects: Vec<Rect> = shapes
            .iter()
            .filter(|s| (s.layer.number, s.layer.datatype) == (layer.number, layer.datatype))
            .map(|s| s.rect)
            .collect();
        if let Some(rect) = rects.iter().find(|r| r.width() <= 0 || r.height() <= 0) {
            return Err(SpacingError::Degenerate { layer: *layer, rect: *rect });
        }
        if let Some(rect) = rects.iter().find(|r| !r.on_grid()) {
            return Err(SpacingError::OffGrid { layer: *layer, rect: *rect });
        }
        let lines = lines(&rects);
        let grids: Vec<Grid> = lines.iter().map(|line| metal_grid(*layer, line)).collect::<Result<_, _>>()?;

        // collect every boundary edge of the layer
        let mut metal_edges = Edges::default();
        for grid in &grids {
            extend(&mut metal_edges, boundary(grid, grid));
        }
        let metal_edges = joined(metal_edges);

        for rule in rules.iter().filter(|r| r.layer == *layer) {
            // collect the edges of the parts wider than the rule's width
            let mut wide_edges = Edges::default();
            for grid in &grids {
                let wide = wide_grid(grid, rule.width.value, *layer)?;
                extend(&mut wide_edges, boundary(grid, &wide));
            }
            let wide_edges = joined(wide_edges);

            // pair each with the metal edges that face it
            let pairs = [
                closest(&wide_edges.vertical_high, Facing::High, &metal_edges.vertical_low, *rule, true),
                closest(&wide_edges.vertical_low, Facing::Low, &metal_edges.vertical_high, *rule, true),
                closest(&wide_edges.horizontal_high, Facing::High, &metal_edges.horizontal_low, *rule, false),
                closest(&wide_edges.horizontal_low, Facing::Low, &metal_edges.horizontal_high, *rule, false),
            ];
            for gap in pairs.into_iter().flatten() {
                if worst.is_none_or(|w| gap.gap < w.gap) {
                    worst = Some(gap);
                }
            }
            measured.push(Measured { rule: *rule, lines: lines.len(), wide_edges: wide_edges.count() });
        }
    }
    match worst {
        Some(gap) => Err(SpacingError::TooClose(gap)),
        None => Ok(measured),
    }
}

/// Measures every wide-line rule on the metal layers of a built cell.
pub fn check(shapes: &[Shape]) -> Result<Vec<Measured>, SpacingError> {
    measure(shapes, CHECKED, WIDE_RULES)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::{self, Options};

    /// The rule of `layer` whose space is `space`.
    fn rule_of(layer: Layer, space: Rule) -> WideRule {
        *WIDE_RULES.iter().find(|r| r.layer == layer && r.space == space).unwrap()
    }

    /// Two upright lines of `left` and `right` width, `gap` apart, side by side over `run`.
    fn pair(layer: Layer, left: Nm, right: Nm, gap: Nm, run: Nm) -> Vec<Shape> {
        vec![
            Shape { layer, rect: Rect::new(0, 0, left, run) },
            Shape { layer, rect: Rect::new(left + gap, 0, left + gap + right, run) },
        ]
    }

    /// The same two lines turned on their side.
    fn lying(shapes: Vec<Shape>) -> Vec<Shape> {
        shapes.into_iter().map(|s| Shape { layer: s.layer, rect: Rect::new(s.rect.y0, s.rect.x0, s.rect.y1, s.rect.x1) }).collect()
    }

    fn too_close(result: Result<Vec<Measured>, SpacingError>) -> Gap {
        match result {
            Err(SpacingError::TooClose(gap)) => gap,
            other => panic!("expected a space below the rule, got {other:?}"),
        }
    }

    /// Every rule with the narrowest line that the kit allows beside its wide line.
    fn cases() -> Vec<(WideRule, Nm)> {
        WIDE_RULES.iter().map(|r| (*r, if r.layer == METAL1 { M1_A.value } else if r.layer == TOPMETAL2 { 2_000 } else { M5_A.value })).collect()
    }

    #[test]
    fn fails_five_nm_below_the_space_and_passes_at_and_above_it() {
        for (rule, narrow) in cases() {
            let (space, wide, run) = (rule.space.value, rule.width.value + 5, rule.run.value + 5);
            println!("{} on {}: gaps of {} um", rule.space.name, rule.layer.name, um(space - 5));
            for shapes in [pair(rule.layer, wide, narrow, space - 5, run), lying(pair(rule.layer, wide, narrow, space - 5, run))] {
                let found = too_close(check(&shapes));
                assert_eq!((found.rule, found.gap, found.run), (rule, space - 5, run));
            }
            for gap in [space, space + 5] {
                assert!(check(&pair(rule.layer, wide, narrow, gap, run)).is_ok(), "{} at {gap}", rule.space.name);
                assert!(check(&lying(pair(rule.layer, wide, narrow, gap, run))).is_ok(), "{} at {gap}", rule.space.name);
            }
        }
    }

    #[test]
    fn holds_only_beside_lines_wider_than_the_width() {
        for (rule, narrow) in cases() {
            let (gap, run) = (rule.space.value - 5, rule.run.value + 5);
            println!("{} on {}: lines of {} um beside the gap", rule.space.name, rule.layer.name, um(rule.width.value));

            // leave a line at or below the width to the rules of smaller spaces, which this gap meets
            for width in [rule.width.value - 5, rule.width.value] {
                let result = check(&pair(rule.layer, width, narrow, gap, run));
                assert!(result.is_ok(), "{}: {result:?}", rule.space.name);
            }
            assert_eq!(too_close(check(&pair(rule.layer, rule.width.value + 5, narrow, gap, run))).rule, rule);
        }
    }

    #[test]
    fn holds_only_over_a_run_above_the_run() {
        for (rule, narrow) in cases() {
            let (gap, wide) = (rule.space.value - 5, rule.width.value + 5);
            println!("{} on {}: runs about {} um", rule.space.name, rule.layer.name, um(rule.run.value));
            for run in [rule.run.value - 5, rule.run.value] {
                let result = check(&pair(rule.layer, wide, narrow, gap, run));
                assert!(result.is_ok(), "{}: {result:?}", rule.space.name);
            }
            let found = too_close(check(&pair(rule.layer, wide, narrow, gap, rule.run.value + 5)));
            assert_eq!((found.rule, found.run), (rule, rule.run.value + 5));

            // offset the narrow line along the run instead of shortening both
            let long = rule.run.value + 1_000;
            let offset = |run: Nm| {
                vec![
                    Shape { layer: rule.layer, rect: Rect::new(0, 0, wide, long) },
                    Shape { layer: rule.layer, rect: Rect::new(wide + gap, long - run, wide + gap + narrow, 2 * long) },
                ]
            };
            assert_eq!(too_close(check(&offset(rule.run.value + 5))).run, rule.run.value + 5);
            assert!(check(&offset(rule.run.value)).is_ok());
        }
    }

    #[test]
    fn takes_the_rule_from_the_wider_line_in_either_order() {
        // take M1.f from a 10.005 um Metal1 line beside a 0.305 um one 0.595 um away; M1.e alone would pass
        let (wider, narrower, gap, run) = (10_005, 305, 595, 10_005);
        for (left, right) in [(wider, narrower), (narrower, wider)] {
            println!("Metal1 lines of {} and {} um", um(left), um(right));
            for shapes in [pair(METAL1, left, right, gap, run), lying(pair(METAL1, left, right, gap, run))] {
                let found = too_close(check(&shapes));
                assert_eq!((found.rule.space, found.gap), (M1_F, gap));
            }
        }

        // take Mn.e from a 0.395 um Metal3 line beside a 0.2 um one 0.235 um away
        for (left, right) in [(395, 200), (200, 395)] {
            println!("Metal3 lines of {} and {} um", um(left), um(right));
            let found = too_close(check(&pair(METAL3, left, right, 235, 1_005)));
            assert_eq!((found.rule, found.gap), (rule_of(METAL3, MN_E), 235));
            assert!(check(&pair(METAL3, left.min(right), left.min(right), 235, 1_005)).is_ok());
        }
    }

    #[test]
    fn merges_touching_rectangles_into_lines() {
        // join two 0.16 um strips side by side into one line of 0.32 um
        let halves = |gap: Nm| {
            vec![
                Shape { layer: METAL1, rect: Rect::new(0, 0, 160, 1_005) },
                Shape { layer: METAL1, rect: Rect::new(160 + gap, 0, 320 + gap, 1_005) },
                Shape { layer: METAL1, rect: Rect::new(535, 0, 695, 1_005) },
            ]
        };
        assert_eq!(too_close(check(&halves(0))).gap, 215);
        assert!(check(&halves(5)).is_ok());

        // join a run from two abutting pieces of 0.6 um each
        let mut pieces = pair(METAL2, 395, 200, 235, 1_200);
        pieces[1].rect = Rect::new(630, 0, 830, 600);
        pieces.push(Shape { layer: METAL2, rect: Rect::new(630, 600, 830, 1_200) });
        assert_eq!(too_close(check(&pieces)).run, 1_200);
    }

    #[test]
    fn measures_the_run_beside_the_wide_part_only() {
        // place a 0.16 um Metal1 line with a 0.4 um square at its end beside a line 0.2 um away
        let mut shapes = vec![
            Shape { layer: METAL1, rect: Rect::new(0, 0, 160, 2_000) },
            Shape { layer: METAL1, rect: Rect::new(0, 2_000, 400, 2_400) },
            Shape { layer: METAL1, rect: Rect::new(600, 0, 760, 2_400) },
        ];
        assert!(check(&shapes).is_ok());

        // widen the square into a 1.005 um long head
        shapes.push(Shape { layer: METAL1, rect: Rect::new(0, 1_395, 400, 2_000) });
        let found = too_close(check(&shapes));
        assert_eq!((found.gap, found.run), (200, 1_005));
        assert_eq!(found.at, Rect::new(400, 1_395, 600, 2_400));
    }

    #[test]
    fn measures_a_notch_of_one_line() {
        println!("a notch of 0.2 um between two wide arms");
        // draw a U of two 0.4 um Metal1 arms 0.2 um apart, joined at the bottom
        let shapes = vec![
            Shape { layer: METAL1, rect: Rect::new(0, 0, 1_000, 400) },
            Shape { layer: METAL1, rect: Rect::new(0, 400, 400, 1_800) },
            Shape { layer: METAL1, rect: Rect::new(600, 400, 1_000, 1_800) },
        ];
        assert_eq!(too_close(check(&shapes)).gap, 200);
    }

    #[test]
    fn keeps_layers_apart() {
        println!("a wide Metal1 line beside Metal2 and Metal1 text");
        let mut shapes = pair(METAL1, 400, 160, 200, 2_000);
        shapes[1].layer = METAL2;
        assert!(check(&shapes).is_ok());
        shapes[1].layer = METAL1_TEXT;
        assert!(check(&shapes).is_ok());
    }

    #[test]
    fn fails_on_a_missing_layer_or_an_empty_cell() {
        let shapes = pair(METAL1, 400, 160, 300, 2_000);
        assert_eq!(measure(&shapes, &[METAL1, ACTIV], WIDE_RULES), Err(SpacingError::NoRule(ACTIV)));

        let unnamed = Layer { name: "Metal7", number: 99, datatype: 0 };
        let rule = WideRule { layer: unnamed, ..WIDE_RULES[0] };
        assert_eq!(measure(&shapes, &[METAL1], &[WIDE_RULES[0], rule]), Err(SpacingError::UnknownLayer(rule)));
        let renamed = WideRule { layer: Layer { name: "Metal2x", ..METAL2 }, ..WIDE_RULES[2] };
        assert_eq!(measure(&shapes, &[METAL1], &[WIDE_RULES[0], renamed]), Err(SpacingError::UnknownLayer(renamed)));

        assert_eq!(check(&[]), Err(SpacingError::EmptyCell));
        assert_eq!(measure(&[], &[METAL1], WIDE_RULES), Err(SpacingError::EmptyCell));

        // measure a cell without Metal2, with nothing found on Metal2
        let measured = check(&shapes).unwrap();
        assert_eq!(measured.len(), WIDE_RULES.len());
        let on_metal2 = measured.iter().find(|m| m.rule == rule_of(METAL2, MN_E)).unwrap();
        assert_eq!((on_metal2.lines, on_metal2.wide_edges), (0, 0));
        let on_metal1 = measured.iter().find(|m| m.rule == rule_of(METAL1, M1_E)).unwrap();
        assert_eq!((on_metal1.lines, on_metal1.wide_edges), (2, 4));
    }

    #[test]
    fn fails_on_an_empty_or_off_grid_rectangle() {
        let mut shapes = pair(METAL1, 400, 160, 300, 2_000);
        shapes.push(Shape { layer: METAL4, rect: Rect::new(0, 0, 0, 500) });
        let error = check(&shapes).unwrap_err();
        assert_eq!(error, SpacingError::Degenerate { layer: METAL4, rect: Rect::new(0, 0, 0, 500) });

        // refuse a line of 0.301 um, which the measurement's square of 0.301 um would fit exactly
        let shapes = pair(METAL1, 301, 160, 215, 1_005);
        assert_eq!(check(&shapes), Err(SpacingError::OffGrid { layer: METAL1, rect: Rect::new(0, 0, 301, 1_005) }));
    }

    #[test]
    fn names_the_rule_and_the_gap() {
        let error = check(&pair(METAL1, 305, 160, 215, 1_005)).unwrap_err();
        let text = error.to_string();
        println!("{text}");
        assert!(text.starts_with("M1.e: Metal1 lines 0.215 um apart over a run of 1.005 um"), "{text}");
        assert!(text.contains("below 0.220 um beside a line wider than 0.300 um over a run above 1.000 um"), "{text}");
    }

    #[test]
    fn passes_every_tile_that_ammlay_builds() {
        let options = Options { sizes: concat!(env!("CARGO_MANIFEST_DIR"), "/../sizing/sizes.toml").into(), ..Options::default() };
        let mut names = vec!["tuning_resistor".to_string(), "pole_core".to_string()];
        for rows in 1..=4 {
            for columns in 1..=4 {
                for kind in ["nmos", "pmos"] {
                    names.push(format!("{kind}_{rows}x{columns}"));
                    names.push(format!("{kind}_{rows}x{columns}_ring"));
                }
                names.push(format!("mim_{rows}x{columns}"));
            }
        }
        for name in &names {
            let built = cells::build(name, &options).unwrap_or_else(|e| panic!("{e}"));
            let measured = check(&built.cell.shapes).unwrap();
            let wide: usize = measured.iter().map(|m| m.wide_edges).sum();
            println!("{name}: {wide} edges of wide lines measured");

            // find wide capacitor plates on Metal5, and none among the MOS straps of 0.2 and 0.26 um
            let plates = measured.iter().find(|m| m.rule == rule_of(METAL5, MN_E)).unwrap();
            assert_eq!(plates.wide_edges > 0, name.starts_with("mim_") || name == "pole_core", "{name}");
        }
    }
}
