//! Read-back of the GDS and LEF views

mod common;

use ammlay::cells::{build, Options};
use common::*;
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct};
use lef21::{LefDbuPerMicron, LefDecimal, LefGeometry, LefLibrary, LefShape};
use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::path::Path;

// kit layers as GDS layer and datatype
const ACTIV: LayerId = (1, 0);
const GATPOLY: LayerId = (5, 0);
const CONT: LayerId = (6, 0);
const METAL1: LayerId = (8, 0);
const METAL1_TEXT: LayerId = (8, 25);
const PSD: LayerId = (14, 0);
const NWELL: LayerId = (31, 0);
const THICKGATEOX: LayerId = (44, 0);

// rule values in nm, from the SG13G2 layout rules
const TGO_A: i64 = 270;
const TGO_C: i64 = 340;
const NW_C1: i64 = 620;
const NW_E1: i64 = 620;
const PSD_C1: i64 = 30;
const PSD_D1: i64 = 30;
const CNT_B: i64 = 180;

/// Nets of a one-unit cell that names them itself, and its ports in order.
#[derive(Clone, Copy, Debug)]
struct Named {
    drain: &'static str,
    gate: &'static str,
    source: &'static str,
    ports: &'static [&'static str],
}

/// A requested array: device, size and unit, written out apart from the cell name.
#[derive(Clone, Copy, Debug)]
struct Case {
    name: &'static str,
    pmos: bool,
    rows: usize,
    columns: usize,
    w: i64,
    l: i64,
    fingers: usize,
    /// a guard ring of the bulk's kind around the array
    ring: bool,
    named: Option<Named>,
}

impl Case {
    fn bulk(&self) -> &'static str {
        if self.pmos {
            "VDD"
        } else {
            "VSS"
        }
    }

    /// Ports in subcircuit order: drain, gate and source of each unit by rows, then the bulk.
    fn ports(&self) -> Vec<String> {
        if let Some(named) = self.named {
            return named.ports.iter().map(|p| p.to_string()).collect();
        }
        let mut ports = Vec::new();
        for r in 0..self.rows {
            for c in 0..self.columns {
                ports.extend([format!("D_{r}_{c}"), format!("G_{r}_{c}"), format!("S_{r}_{c}")]);
            }
        }
        ports.push(self.bulk().to_string());
        ports
    }
}

/// The tuning resistor as the sizes file asks for it, read here apart from the crate's reader.
fn tuning_resistor() -> Case {
    let path = sizes_file();
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let table: toml::Table = text.parse().unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let device = table["tuning_resistor"].as_table().expect("a [tuning_resistor] table");
    assert_eq!(device["model"].as_str(), Some("sg13_hv_nmos"));
    let nm = |key: &str| (device[key].as_float().unwrap_or_else(|| panic!("{key} is no float")) * 1000.0).round() as i64;
    let named = Named { drain: "XP", gate: "VC", source: "XN", ports: &["XP", "XN", "VC", "VSS"] };
    let fingers = device["fingers"].as_integer().expect("whole fingers") as usize;
    Case {
        name: "tuning_resistor",
        pmos: false,
        rows: 1,
        columns: 1,
        w: nm("w_um"),
        l: nm("l_um"),
        fingers,
        ring: true,
        named: Some(named),
    }
}

fn cases() -> Vec<Case> {
    let case = |name, pmos, rows, columns, w, l, fingers| Case { name, pmos, rows, columns, w, l, fingers, ring: false, named: None };
    let ringed = |name, pmos, rows, columns, w, l, fingers| Case { ring: true, ..case(name, pmos, rows, columns, w, l, fingers) };
    vec![
        case("nmos_1x1", false, 1, 1, 2000, 500, 2),
        case("nmos_2x3", false, 2, 3, 2000, 500, 2),
        case("nmos_4x4", false, 4, 4, 2000, 500, 2),
        case("pmos_1x1", true, 1, 1, 2000, 500, 2),
        case("pmos_2x3", true, 2, 3, 2000, 500, 2),
        case("pmos_4x4", true, 4, 4, 2000, 500, 2),
        case("nmos_1x1_w36_l0p5_nf4", false, 1, 1, 36_000, 500, 4),
        case("nmos_3x2_w36_l0p5_nf4", false, 3, 2, 36_000, 500, 4),
        case("pmos_3x2_w36_l0p5_nf4", true, 3, 2, 36_000, 500, 4),
        case("nmos_3x2_w0p3_l0p45_nf1", false, 3, 2, 300, 450, 1),
        case("pmos_3x2_w0p3_l0p45_nf1", true, 3, 2, 300, 450, 1),
        case("pmos_2x2_w0p3_l0p4_nf1", true, 2, 2, 300, 400, 1),
        ringed("nmos_1x1_ring", false, 1, 1, 2000, 500, 2),
        ringed("nmos_2x3_ring", false, 2, 3, 2000, 500, 2),
        ringed("nmos_4x4_ring", false, 4, 4, 2000, 500, 2),
        ringed("pmos_1x1_ring", true, 1, 1, 2000, 500, 2),
        ringed("pmos_2x3_ring", true, 2, 3, 2000, 500, 2),
        ringed("pmos_4x4_ring", true, 4, 4, 2000, 500, 2),
        ringed("nmos_3x2_w36_l0p5_nf4_ring", false, 3, 2, 36_000, 500, 4),
        ringed("pmos_3x2_w0p3_l0p4_nf1_ring", true, 3, 2, 300, 400, 1),
        tuning_resistor(),
    ]
}

/// Whether the union of `cover` holds every point of `target`.
fn covered(target: &Rect, cover: &[Rect]) -> bool {
    let mut left = vec![*target];
    for c in cover {
        let mut next = Vec::new();
        for r in left {
            if !r.overlaps(c) {
                next.push(r);
                continue;
            }
            if c.y0 > r.y0 {
                next.push(Rect::new(r.x0, r.y0, r.x1, c.y0));
            }
            if c.y1 < r.y1 {
                next.push(Rect::new(r.x0, c.y1, r.x1, r.y1));
            }
            let (y0, y1) = (r.y0.max(c.y0), r.y1.min(c.y1));
            if c.x0 > r.x0 {
                next.push(Rect::new(r.x0, y0, c.x0, y1));
            }
            if c.x1 < r.x1 {
                next.push(Rect::new(c.x1, y0, r.x1, y1));
            }
        }
        left = next;
        if left.is_empty() {
            return true;
        }
    }
    left.is_empty()
}

/// Builds the cell through the library, writes its GDS and reads the file back.
fn written(case: &Case, dir: &Path) -> (ammlay::placement::Cell, Layout) {
    let options = Options { sizes: sizes_file(), ..Options::default() };
    let cell = build(case.name, &options).unwrap_or_else(|e| panic!("{e}")).cell;
    let path = dir.join(format!("{}.gds", case.name));
    ammlay::gds::save(&cell, &path).unwrap();
    let layout = read_gds(&path).unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(layout.name, case.name);
    (cell, layout)
}

/// Device diffusions (Activ crossed by GatPoly) in rows from the bottom, each row from the left.
struct Devices {
    diffusions: Vec<Rect>,
    /// GatPoly indices over each diffusion, from the left
    fingers: Vec<Vec<usize>>,
    rows: Vec<Vec<usize>>,
    ties: Vec<Rect>,
}

fn find_devices(layout: &Layout) -> Devices {
    let poly = layout.on(GATPOLY);
    let mut devices = Devices { diffusions: Vec::new(), fingers: Vec::new(), rows: Vec::new(), ties: Vec::new() };
    let mut activ = layout.on(ACTIV).to_vec();
    activ.sort_by_key(|r| (r.y0, r.x0));
    for a in activ {
        let mut over: Vec<usize> = (0..poly.len()).filter(|&k| poly[k].overlaps(&a)).collect();
        if over.is_empty() {
            devices.ties.push(a);
            continue;
        }
        over.sort_by_key(|&k| poly[k].x0);
        let index = devices.diffusions.len();
        match devices.rows.last_mut() {
            Some(row) if devices.diffusions[row[0]].y0 == a.y0 => row.push(index),
            _ => devices.rows.push(vec![index]),
        }
        devices.diffusions.push(a);
        devices.fingers.push(over);
    }
    devices
}

/// Finds every gate finger of every unit and dummy, with its channel length.
fn check_gates(layout: &Layout, case: &Case) -> Vec<String> {
    let devices = find_devices(layout);
    let poly = layout.on(GATPOLY);
    let mut problems = Vec::new();
    if devices.rows.len() != case.rows {
        problems.push(format!("{} rows of devices, not {}", devices.rows.len(), case.rows));
    }
    for (r, row) in devices.rows.iter().enumerate() {
        if row.len() != case.columns + 2 {
            problems.push(format!("row {r} holds {} devices, not {} units and 2 dummies", row.len(), case.columns));
        }
    }
    let total: usize = devices.fingers.iter().map(Vec::len).sum();
    let expected = case.fingers * case.rows * (case.columns + 2);
    if total != expected {
        problems.push(format!("{total} gate fingers over diffusion, not {expected}"));
    }

    for (d, a) in devices.diffusions.iter().enumerate() {
        let width = a.y1 - a.y0;
        if width != case.w / case.fingers as i64 {
            problems.push(format!("diffusion {a:?} is {width} nm wide, not W/nf"));
        }
        if devices.fingers[d].len() != case.fingers {
            problems.push(format!("diffusion {a:?} has {} fingers, not {}", devices.fingers[d].len(), case.fingers));
        }
        let mut right_of_last = a.x0;
        for &k in &devices.fingers[d] {
            let g = poly[k];
            let crossing = g.intersection(a);
            if !(g.y0 < a.y0 && g.y1 > a.y1 && g.x0 > right_of_last && g.x1 < a.x1) {
                problems.push(format!("gate {g:?} does not cross diffusion {a:?} apart from the other fingers"));
            }
            if crossing.x1 - crossing.x0 != case.l {
                problems.push(format!(
                    "gate {g:?} crosses {a:?} over {} nm, not L = {}",
                    crossing.x1 - crossing.x0,
                    case.l
                ));
            }
            right_of_last = g.x1;
        }
    }
    problems
}

fn find(parent: &mut [usize], k: usize) -> usize {
    let mut root = k;
    while parent[root] != root {
        root = parent[root];
    }
    let mut k = k;
    while parent[k] != root {
        let next = parent[k];
        parent[k] = root;
        k = next;
    }
    root
}

/// Groups shapes that overlap or share an edge.
fn components(shapes: &[Rect]) -> Vec<usize> {
    let mut parent: Vec<usize> = (0..shapes.len()).collect();
    for i in 0..shapes.len() {
        for j in i + 1..shapes.len() {
            if shapes[i].joins(&shapes[j]) {
                let (a, b) = (find(&mut parent, i), find(&mut parent, j));
                parent[a] = b;
            }
        }
    }
    (0..shapes.len()).map(|k| find(&mut parent, k)).collect()
}

/// What a contact lands on: a source/drain region of a device (counted from the left), gate poly or a tie.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Terminal {
    Region(usize, usize),
    Poly(usize),
    Tie(usize),
}

/// Terminals that each Metal1 group reaches through contacts.
struct Connectivity {
    devices: Devices,
    metal_group: Vec<usize>,
    poly_group: Vec<usize>,
    reached: HashMap<usize, BTreeSet<Terminal>>,
    problems: Vec<String>,
}

fn connect(layout: &Layout) -> Connectivity {
    let devices = find_devices(layout);
    let metal = layout.on(METAL1);
    let poly = layout.on(GATPOLY);
    let metal_group = components(metal);
    let poly_group = components(poly);
    let mut reached: HashMap<usize, BTreeSet<Terminal>> = HashMap::new();
    let mut problems = Vec::new();

    for c in layout.on(CONT) {
        // name the terminal under the contact
        let terminal = if let Some(d) = devices.diffusions.iter().position(|a| a.contains(c)) {
            let fingers: Vec<Rect> = devices.fingers[d].iter().map(|&k| poly[k]).collect();
            if fingers.iter().any(|g| g.overlaps(c)) {
                problems.push(format!("contact {c:?} lies on a gate over diffusion"));
                continue;
            }
            Terminal::Region(d, fingers.iter().filter(|g| g.x1 <= c.x0).count())
        } else if let Some(t) = devices.ties.iter().position(|a| a.contains(c)) {
            Terminal::Tie(t)
        } else if let Some(k) = (0..poly.len()).find(|&k| poly[k].contains(c)) {
            Terminal::Poly(poly_group[k])
        } else {
            problems.push(format!("contact {c:?} lies on neither diffusion nor gate poly"));
            continue;
        };

        // join it to the metal over it
        for (k, m) in metal.iter().enumerate() {
            if m.contains(c) {
                reached.entry(metal_group[k]).or_default().insert(terminal);
            }
        }
    }
    Connectivity { devices, metal_group, poly_group, reached, problems }
}

impl Connectivity {
    fn regions(&self, d: usize, parity: Option<usize>) -> impl Iterator<Item = Terminal> + '_ {
        let count = self.devices.fingers[d].len() + 1;
        (0..count).filter(move |k| parity.is_none_or(|p| k % 2 == p)).map(move |k| Terminal::Region(d, k))
    }

    /// The one poly group of a device's fingers.
    fn gate(&self, d: usize) -> Result<usize, String> {
        let groups: BTreeSet<usize> = self.devices.fingers[d].iter().map(|&k| self.poly_group[k]).collect();
        match groups.len() {
            1 => Ok(*groups.first().unwrap()),
            n => Err(format!("the fingers of diffusion {:?} lie on {n} poly groups", self.devices.diffusions[d])),
        }
    }
}

/// Terminals that a label's metal must reach, from the request alone.
fn expected_terminals(net: &Connectivity, case: &Case, text: &str) -> Result<BTreeSet<Terminal>, String> {
    let rows = &net.devices.rows;

    // read a cell's own net names as the terminals of its one unit
    let text = match case.named {
        Some(named) if text == named.drain => "D_0_0",
        Some(named) if text == named.gate => "G_0_0",
        Some(named) if text == named.source => "S_0_0",
        Some(_) if text != case.bulk() => return Err(format!("label '{text}' names no port of this cell")),
        _ => text,
    };
    if text == case.bulk() {
        let mut expected: BTreeSet<Terminal> = (0..net.devices.ties.len()).map(Terminal::Tie).collect();
        for row in rows {
            for &d in [row.first(), row.last()].into_iter().flatten() {
                expected.extend(net.regions(d, None));
                expected.insert(Terminal::Poly(net.gate(d)?));
            }
        }
        return Ok(expected);
    }

    let mut parts = text.split('_');
    let (kind, r, c) = match (parts.next(), parts.next(), parts.next(), parts.next()) {
        (Some(kind), Some(r), Some(c), None) => (kind, r.parse::<usize>(), c.parse::<usize>()),
        _ => return Err(format!("label '{text}' names no terminal of this array")),
    };
    let (Ok(r), Ok(c)) = (r, c) else {
        return Err(format!("label '{text}' names no terminal of this array"));
    };
    if r >= case.rows || c >= case.columns {
        return Err(format!("label '{text}' names a unit outside the array"));
    }
    let d = *rows
        .get(r)
        .and_then(|row| row.get(c + 1))
        .ok_or_else(|| format!("label '{text}': no diffusion for unit {r},{c}"))?;
    match kind {
        "D" => Ok(net.regions(d, Some(1)).collect()),
        "S" => Ok(net.regions(d, Some(0)).collect()),
        "G" => {
            let gate = net.gate(d)?;
            for (other, _) in net.devices.diffusions.iter().enumerate() {
                if other != d && net.gate(other).ok() == Some(gate) {
                    return Err(format!("label '{text}': the gate poly also crosses another diffusion"));
                }
            }
            Ok(BTreeSet::from([Terminal::Poly(gate)]))
        }
        _ => Err(format!("label '{text}' names no terminal of this array")),
    }
}

/// Holds every label to the metal of its own terminal, through contacts to diffusion and poly.
fn check_labels(layout: &Layout, case: &Case) -> Vec<String> {
    let net = connect(layout);
    let metal = layout.on(METAL1);
    let mut problems = net.problems.clone();
    let mut seen = BTreeSet::new();
    for label in &layout.labels {
        if label.layer != METAL1_TEXT {
            problems.push(format!("label '{}' lies on layer {:?}, not Metal1.text", label.text, label.layer));
            continue;
        }
        seen.insert(label.text.clone());
        let expected = match expected_terminals(&net, case, &label.text) {
            Ok(expected) => expected,
            Err(problem) => {
                problems.push(problem);
                continue;
            }
        };
        let groups: BTreeSet<usize> =
            (0..metal.len()).filter(|&k| metal[k].holds(label.x, label.y)).map(|k| net.metal_group[k]).collect();
        if groups.is_empty() {
            problems.push(format!("label '{}' at ({}, {}) lies on no Metal1", label.text, label.x, label.y));
        }
        for group in groups {
            let reached = net.reached.get(&group).cloned().unwrap_or_default();
            if reached != expected {
                problems.push(format!(
                    "label '{}' at ({}, {}): its metal reaches {reached:?}, not {expected:?}",
                    label.text, label.x, label.y
                ));
            }
        }
    }
    for port in case.ports() {
        if !seen.contains(&port) {
            problems.push(format!("no label '{port}'"));
        }
    }
    problems
}

/// Holds each tie strip to its diffusion, implant and contacts.
fn check_ties(layout: &Layout, case: &Case) -> Vec<String> {
    let devices = find_devices(layout);
    let (psd, nwell, cont, metal) = (layout.on(PSD), layout.on(NWELL), layout.on(CONT), layout.on(METAL1));
    let mut problems = Vec::new();
    if devices.ties.is_empty() {
        problems.push("no tie diffusion".to_string());
    }
    for t in &devices.ties {
        // keep pSD off n+ ties, which the kit draws as its absence
        if case.pmos {
            if !covered(&t.grow(NW_E1), nwell) {
                problems.push(format!("tie {t:?}: NWell does not enclose it by NW.e1"));
            }
            if psd.iter().any(|p| p.overlaps(&t.grow(PSD_D1))) {
                problems.push(format!("tie {t:?}: pSD lies within pSD.d1 of the n+ tie"));
            }
        } else {
            if !covered(&t.grow(PSD_C1), psd) {
                problems.push(format!("tie {t:?}: pSD does not enclose it by pSD.c1"));
            }
            if nwell.iter().any(|n| n.overlaps(t)) {
                problems.push(format!("tie {t:?}: a substrate tie lies in NWell"));
            }
        }

        let on: Vec<&Rect> = cont.iter().filter(|c| t.contains(c)).collect();
        if on.is_empty() {
            problems.push(format!("tie {t:?} has no contact"));
        }
        for c in on {
            if !covered(c, metal) {
                problems.push(format!("tie {t:?}: contact {c:?} has no Metal1 over it"));
            }
        }
    }
    problems
}

/// Holds every device to its thick oxide, well and implant.
fn check_oxide_and_well(layout: &Layout, case: &Case) -> Vec<String> {
    let devices = find_devices(layout);
    let poly = layout.on(GATPOLY);
    let (oxide, psd, nwell) = (layout.on(THICKGATEOX), layout.on(PSD), layout.on(NWELL));
    let mut problems = Vec::new();
    if devices.diffusions.is_empty() {
        problems.push("no device diffusion".to_string());
    }
    for (d, a) in devices.diffusions.iter().enumerate() {
        if !covered(&a.grow(TGO_A), oxide) {
            problems.push(format!("diffusion {a:?}: ThickGateOx does not extend TGO.a beyond it"));
        }
        for &k in &devices.fingers[d] {
            let gate = poly[k].intersection(a);
            if !covered(&gate.grow(TGO_C), oxide) {
                problems.push(format!("gate {gate:?}: ThickGateOx does not extend TGO.c beyond it"));
            }
        }
        if case.pmos {
            if !covered(&a.grow(NW_C1), nwell) {
                problems.push(format!("diffusion {a:?}: NWell does not enclose it by NW.c1"));
            }
            if !covered(a, psd) {
                problems.push(format!("diffusion {a:?}: pSD does not cover the p+ device"));
            }
        } else {
            if nwell.iter().any(|n| n.overlaps(a)) {
                problems.push(format!("diffusion {a:?}: an nmos device lies in NWell"));
            }
            if psd.iter().any(|p| p.overlaps(a)) {
                problems.push(format!("diffusion {a:?}: pSD lies over an nmos device"));
            }
        }
    }
    problems
}

/// Open space left by a set of rectangles, on a grid compressed to their edges, inside a frame around them.
struct Plane {
    xs: Vec<i64>,
    ys: Vec<i64>,
    covered: Vec<bool>,
}

impl Plane {
    fn new(rects: &[Rect], frame: Rect) -> Plane {
        let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).chain([frame.x0, frame.x1]).collect();
        let mut ys: Vec<i64> = rects.iter().flat_map(|r| [r.y0, r.y1]).chain([frame.y0, frame.y1]).collect();
        xs.sort_unstable();
        xs.dedup();
        ys.sort_unstable();
        ys.dedup();
        let mut plane = Plane { covered: vec![false; (xs.len() - 1) * (ys.len() - 1)], xs, ys };
        for r in rects {
            let (i0, i1) = (plane.xs.binary_search(&r.x0).unwrap(), plane.xs.binary_search(&r.x1).unwrap());
            let (j0, j1) = (plane.ys.binary_search(&r.y0).unwrap(), plane.ys.binary_search(&r.y1).unwrap());
            for i in i0..i1 {
                for j in j0..j1 {
                    let k = plane.index(i, j);
                    plane.covered[k] = true;
                }
            }
        }
        plane
    }

    fn index(&self, i: usize, j: usize) -> usize {
        j * (self.xs.len() - 1) + i
    }

    fn cell(&self, i: usize, j: usize) -> Rect {
        Rect::new(self.xs[i], self.ys[j], self.xs[i + 1], self.ys[j + 1])
    }

    /// Open cells reached from `start` through open cells that share an edge or only a corner.
    fn flood(&self, start: &[(usize, usize)]) -> Vec<bool> {
        let (columns, rows) = (self.xs.len() - 1, self.ys.len() - 1);
        let mut reached = vec![false; columns * rows];
        let mut stack: Vec<(usize, usize)> = start.iter().copied().filter(|&(i, j)| !self.covered[self.index(i, j)]).collect();
        while let Some((i, j)) = stack.pop() {
            let k = self.index(i, j);
            if reached[k] {
                continue;
            }
            reached[k] = true;
            for di in -1i64..=1 {
                for dj in -1i64..=1 {
                    let (ni, nj) = (i as i64 + di, j as i64 + dj);
                    if ni < 0 || nj < 0 || ni >= columns as i64 || nj >= rows as i64 {
                        continue;
                    }
                    let (ni, nj) = (ni as usize, nj as usize);
                    if !self.covered[self.index(ni, nj)] && !reached[self.index(ni, nj)] {
                        stack.push((ni, nj));
                    }
                }
            }
        }
        reached
    }
}

fn bbox_of(rects: &[Rect]) -> Option<Rect> {
    rects.iter().copied().reduce(|a, b| Rect::new(a.x0.min(b.x0), a.y0.min(b.y0), a.x1.max(b.x1), a.y1.max(b.y1)))
}

/// The hole of a closed loop of `rects` around every rectangle of `inside`, or why there is none.
fn hole_around(rects: &[Rect], inside: &[Rect]) -> Result<Rect, String> {
    let all: Vec<Rect> = rects.iter().chain(inside).copied().collect();
    let frame = bbox_of(&all).ok_or("nothing to enclose")?.grow(1000);
    let plane = Plane::new(rects, frame);
    let (columns, rows) = (plane.xs.len() - 1, plane.ys.len() - 1);

    // flood the outside from the frame's border
    let mut border = Vec::new();
    for i in 0..columns {
        border.extend([(i, 0), (i, rows - 1)]);
    }
    for j in 0..rows {
        border.extend([(0, j), (columns - 1, j)]);
    }
    let outside = plane.flood(&border);

    // find the cells of what must lie inside
    let mut start = Vec::new();
    for target in inside {
        for i in 0..columns {
            for j in 0..rows {
                let cell = plane.cell(i, j);
                if !cell.overlaps(target) {
                    continue;
                }
                if plane.covered[plane.index(i, j)] {
                    return Err(format!("{target:?} lies under the ring at {cell:?}"));
                }
                if outside[plane.index(i, j)] {
                    return Err(format!("the ring does not close around {target:?}: open space at {cell:?} reaches the outside"));
                }
                start.push((i, j));
            }
        }
    }

    // take the box of the open space that holds them
    let hole = plane.flood(&start);
    let cells: Vec<Rect> = (0..columns)
        .flat_map(|i| (0..rows).map(move |j| (i, j)))
        .filter(|&(i, j)| hole[plane.index(i, j)])
        .map(|(i, j)| plane.cell(i, j))
        .collect();
    bbox_of(&cells).ok_or_else(|| "no open space inside the ring".to_string())
}

/// The four bands of a ring between its outer box and its hole: bottom, right, top and left.
fn bands(outer: &Rect, hole: &Rect) -> [(&'static str, Rect, bool); 4] {
    [
        ("bottom", Rect::new(outer.x0, outer.y0, outer.x1, hole.y0), true),
        ("right", Rect::new(hole.x1, hole.y0, outer.x1, hole.y1), false),
        ("top", Rect::new(outer.x0, hole.y1, outer.x1, outer.y1), true),
        ("left", Rect::new(outer.x0, hole.y0, hole.x0, hole.y1), false),
    ]
}

/// Longest stretch along a band that no contact of the band spans.
fn longest_gap(band: &Rect, horizontal: bool, contacts: &[Rect]) -> i64 {
    let (start, end) = if horizontal { (band.x0, band.x1) } else { (band.y0, band.y1) };
    let mut spans: Vec<(i64, i64)> = contacts.iter().map(|c| if horizontal { (c.x0, c.x1) } else { (c.y0, c.y1) }).collect();
    spans.sort_unstable();
    let (mut cursor, mut gap) = (start, 0);
    for (a, b) in spans {
        gap = gap.max(a - cursor);
        cursor = cursor.max(b);
    }
    gap.max(end - cursor)
}

/// Holds a ring cell to its guard ring: a closed loop of tie diffusion on the bulk's implant and well around
/// every device, with contacts along every side, a closed loop of Metal1 over it and the bulk's label on it.
/// A cell without a ring must have no tie diffusion that closes around its devices.
fn check_ring(layout: &Layout, case: &Case) -> Vec<String> {
    let devices = find_devices(layout);
    let poly = layout.on(GATPOLY);
    let (psd, nwell, cont, metal) = (layout.on(PSD), layout.on(NWELL), layout.on(CONT), layout.on(METAL1));
    let mut inside: Vec<Rect> = devices.diffusions.clone();
    inside.extend(poly.iter().copied());
    if inside.is_empty() {
        return vec!["no device to enclose".to_string()];
    }

    // find the group of tie diffusion that closes around every device
    let groups = components(&devices.ties);
    let mut rings: Vec<(Vec<Rect>, Rect)> = Vec::new();
    let mut reasons = Vec::new();
    for root in groups.iter().copied().collect::<BTreeSet<_>>() {
        let rects: Vec<Rect> = (0..devices.ties.len()).filter(|&k| groups[k] == root).map(|k| devices.ties[k]).collect();
        match hole_around(&rects, &inside) {
            Ok(hole) => rings.push((rects, hole)),
            Err(reason) => reasons.push(reason),
        }
    }
    if !case.ring {
        return if rings.is_empty() { Vec::new() } else { vec![format!("{} tie loops close around the devices of a cell without a ring", rings.len())] };
    }
    let (ring, hole) = match rings.len() {
        1 => rings.remove(0),
        0 => return vec![format!("no tie diffusion closes around the devices: {}", reasons.join("; "))],
        n => return vec![format!("{n} tie loops close around the devices, not one")],
    };
    let outer = bbox_of(&ring).unwrap();
    let mut problems = Vec::new();

    // hold the implant and well of every piece
    for r in &ring {
        if case.pmos {
            if !covered(&r.grow(NW_E1), nwell) {
                problems.push(format!("N-well ring {r:?}: NWell does not enclose it by NW.e1"));
            }
            if psd.iter().any(|p| p.overlaps(&r.grow(PSD_D1))) {
                problems.push(format!("N-well ring {r:?}: pSD lies within pSD.d1"));
            }
        } else {
            if !covered(&r.grow(PSD_C1), psd) {
                problems.push(format!("substrate ring {r:?}: pSD does not enclose it by pSD.c1"));
            }
            if nwell.iter().any(|n| n.overlaps(r)) {
                problems.push(format!("substrate ring {r:?} lies in NWell"));
            }
        }
    }

    // find contacts along every side, each under Metal1
    let on_ring: Vec<Rect> = cont.iter().copied().filter(|c| ring.iter().any(|r| r.contains(c))).collect();
    for (side, band, horizontal) in bands(&outer, &hole) {
        let along: Vec<Rect> = on_ring.iter().copied().filter(|c| band.contains(c)).collect();
        if along.is_empty() {
            problems.push(format!("the {side} side of the ring has no contact"));
            continue;
        }
        let gap = longest_gap(&band, horizontal, &along);
        if gap > 2 * CNT_B + 1000 {
            problems.push(format!("the {side} side of the ring has a stretch of {gap} nm without a contact"));
        }
    }
    for c in &on_ring {
        if !covered(c, metal) {
            problems.push(format!("ring contact {c:?} has no Metal1 over it"));
        }
    }

    // close a loop of Metal1 over the ring's diffusion
    let mut over = Vec::new();
    for m in metal {
        for r in &ring {
            if m.overlaps(r) {
                over.push(m.intersection(r));
            }
        }
    }
    if let Err(reason) = hole_around(&over, &inside) {
        problems.push(format!("Metal1 over the ring: {reason}"));
    }

    // label the ring's metal with the bulk alone
    let ring_metal: Vec<Rect> = metal.iter().copied().filter(|m| ring.iter().any(|r| m.overlaps(r))).collect();
    let labels: Vec<&Label> = layout
        .labels
        .iter()
        .filter(|l| l.layer == METAL1_TEXT && ring_metal.iter().any(|m| m.holds(l.x, l.y)))
        .collect();
    if !labels.iter().any(|l| l.text == case.bulk()) {
        problems.push(format!("no {} label lies on the ring's Metal1", case.bulk()));
    }
    for label in labels.iter().filter(|l| l.text != case.bulk()) {
        problems.push(format!("label '{}' lies on the ring's Metal1", label.text));
    }
    problems
}

fn report(case: &Case, what: &str, problems: &[String]) {
    println!("{}: {what}: {} problems", case.name, problems.len());
    assert!(problems.is_empty(), "{}: {what}:\n  {}", case.name, problems.join("\n  "));
}

#[test]
fn draws_every_gate_finger() {
    let dir = scratch("readback", "gates");
    for case in cases() {
        let (_, layout) = written(&case, &dir);
        let devices = find_devices(&layout);
        let fingers: usize = devices.fingers.iter().map(Vec::len).sum();
        println!("{}: {fingers} fingers over {} diffusions", case.name, devices.diffusions.len());
        report(&case, "gate fingers", &check_gates(&layout, &case));
    }
}

#[test]
fn puts_every_label_on_its_own_terminal() {
    let dir = scratch("readback", "labels");
    for case in cases() {
        let (_, layout) = written(&case, &dir);
        println!("{}: {} labels", case.name, layout.labels.len());
        report(&case, "labels", &check_labels(&layout, &case));
    }
}

#[test]
fn gives_every_tie_its_implant_and_contacts() {
    let dir = scratch("readback", "ties");
    for case in cases() {
        let (_, layout) = written(&case, &dir);
        println!("{}: {} tie strips", case.name, find_devices(&layout).ties.len());
        report(&case, "ties", &check_ties(&layout, &case));
    }
}

#[test]
fn covers_every_device_with_oxide_and_well() {
    let dir = scratch("readback", "oxide");
    for case in cases() {
        let (_, layout) = written(&case, &dir);
        report(&case, "oxide and well", &check_oxide_and_well(&layout, &case));
    }
}

#[test]
fn closes_a_guard_ring_around_every_ring_cell() {
    let dir = scratch("readback", "rings");
    for case in cases() {
        let (_, layout) = written(&case, &dir);
        println!("{}: ring {}", case.name, if case.ring { "required" } else { "absent" });
        report(&case, "guard ring", &check_ring(&layout, &case));
    }
}

/// The ring's piece of tie diffusion along one side of its outer box.
fn ring_side(layout: &Layout, side: usize) -> Rect {
    let ties = find_devices(layout).ties;
    let outer = bbox_of(&ties).unwrap();
    let along = |r: &Rect| match side {
        0 => r.y0 == outer.y0 && r.x1 - r.x0 == outer.x1 - outer.x0,
        1 => r.x1 == outer.x1 && r.y1 - r.y0 == outer.y1 - outer.y0,
        2 => r.y1 == outer.y1 && r.x1 - r.x0 == outer.x1 - outer.x0,
        _ => r.x0 == outer.x0 && r.y1 - r.y0 == outer.y1 - outer.y0,
    };
    *ties.iter().find(|r| along(r)).unwrap_or_else(|| panic!("no ring piece on side {side}"))
}

#[test]
fn ring_check_sees_each_kind_of_fault() {
    let dir = scratch("readback", "rings_off");
    for case in [first("nmos_2x3_ring"), first("pmos_2x3_ring"), tuning_resistor()] {
        let (_, layout) = written(&case, &dir);
        assert!(check_ring(&layout, &case).is_empty());
        for side in 0..4 {
            let piece = ring_side(&layout, side);

            // leave out the side's diffusion, then its contacts, then its Metal1
            let mut open = layout.clone();
            shapes_mut(&mut open, ACTIV).retain(|r| *r != piece);
            println!("{}: ring side {side} left out", case.name);
            assert!(!check_ring(&open, &case).is_empty());

            let mut bare = layout.clone();
            shapes_mut(&mut bare, CONT).retain(|c| !piece.contains(c));
            println!("{}: ring side {side} without contacts", case.name);
            assert!(!check_ring(&bare, &case).is_empty());

            let mut unmetalled = layout.clone();
            shapes_mut(&mut unmetalled, METAL1).retain(|m| !piece.contains(m));
            println!("{}: ring side {side} without Metal1", case.name);
            assert!(!check_ring(&unmetalled, &case).is_empty());
        }

        // take the implant or the well away, or put pSD over an N-well ring
        let piece = ring_side(&layout, 3);
        let mut wrong = layout.clone();
        if case.pmos {
            shapes_mut(&mut wrong, PSD).push(piece.grow(PSD_C1));
            println!("{}: pSD over the N-well ring", case.name);
            assert!(!check_ring(&wrong, &case).is_empty());
            let mut shrunk = layout.clone();
            for well in shapes_mut(&mut shrunk, NWELL) {
                well.x0 += 5;
            }
            println!("{}: NWell 5 nm short of NW.e1", case.name);
            assert!(!check_ring(&shrunk, &case).is_empty());
        } else {
            shapes_mut(&mut wrong, PSD).retain(|p| !p.contains(&piece));
            println!("{}: substrate ring side without pSD", case.name);
            assert!(!check_ring(&wrong, &case).is_empty());
        }

        // label the ring with another net, then with none
        let on_ring = |l: &Label| (0..4).any(|k| ring_side(&layout, k).holds(l.x, l.y));
        let mut relabelled = layout.clone();
        let other = case.ports()[0].clone();
        for label in relabelled.labels.iter_mut().filter(|l| on_ring(l)) {
            label.text = other.clone();
        }
        println!("{}: ring labelled {other}", case.name);
        assert!(!check_ring(&relabelled, &case).is_empty());
        let mut unlabelled = layout.clone();
        unlabelled.labels.retain(|l| !on_ring(l));
        println!("{}: ring without labels", case.name);
        assert!(!check_ring(&unlabelled, &case).is_empty());

        // hold a ring cell to no ring, and a plain cell to a ring
        println!("{}: judged as a cell without a ring", case.name);
        assert!(!check_ring(&layout, &Case { ring: false, ..case }).is_empty());
    }
    let plain = first("nmos_2x3");
    let (_, layout) = written(&plain, &dir);
    println!("{}: judged as a ring cell", plain.name);
    assert!(!check_ring(&layout, &Case { ring: true, ..plain }).is_empty());
}

/// A SPICE length such as 11u or 0.45u in nm.
fn spice_nm(text: &str) -> Option<i64> {
    let number: f64 = text.strip_suffix('u')?.parse().ok()?;
    Some((number * 1000.0).round() as i64)
}

#[test]
fn builds_the_tuning_resistor_that_the_sizes_file_asks_for() {
    let case = tuning_resistor();
    println!("sizes file: W = {} nm, L = {} nm, {} fingers", case.w, case.l, case.fingers);
    let dir = scratch("readback", "tuning_resistor");
    let (_, layout) = written(&case, &dir);
    report(&case, "device read back against the sizes file", &check_gates(&layout, &case));

    // hold every device line of the netlist to the same sizes
    let options = Options { sizes: sizes_file(), ..Options::default() };
    let spice = build(case.name, &options).unwrap().spice;
    let lines: Vec<&str> = spice.lines().filter(|l| l.starts_with('X')).collect();
    assert_eq!(lines.len(), 3, "{spice}");
    for line in &lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        let value = |key: &str| words.iter().find_map(|w| w.strip_prefix(key)).unwrap_or_else(|| panic!("{line}: no {key}"));
        assert_eq!(words[5], "sg13_hv_nmos", "{line}");
        assert_eq!(spice_nm(value("w=")), Some(case.w), "{line}");
        assert_eq!(spice_nm(value("l=")), Some(case.l), "{line}");
        assert_eq!(value("ng=").parse::<usize>().ok(), Some(case.fingers), "{line}");
    }
    let unit: Vec<&str> = lines.iter().filter(|l| !l.contains(" VSS VSS VSS VSS ")).copied().collect();
    assert_eq!(unit.len(), 1, "{spice}");
    assert_eq!(unit[0].split_whitespace().skip(1).take(4).collect::<Vec<_>>(), ["XP", "VC", "XN", "VSS"]);
    assert!(spice.contains(".subckt tuning_resistor XP XN VC VSS\n"), "{spice}");
}

#[test]
fn label_check_sees_a_tuning_resistor_label_on_the_wrong_strap() {
    let case = tuning_resistor();
    let dir = scratch("readback", "tuning_resistor_labels");
    let (_, layout) = written(&case, &dir);
    report(&case, "labels", &check_labels(&layout, &case));
    for (a, b) in [("XP", "XN"), ("XP", "VC"), ("VC", "XN"), ("XN", "VSS")] {
        let mut swapped = layout.clone();
        for label in &mut swapped.labels {
            if label.text == a {
                label.text = b.to_string();
            } else if label.text == b {
                label.text = a.to_string();
            }
        }
        println!("tuning_resistor: labels {a} and {b} swapped");
        assert!(!check_labels(&swapped, &case).is_empty(), "{a} and {b} swapped");
    }
    let mut indexed = layout.clone();
    indexed.labels.iter_mut().find(|l| l.text == "XP").unwrap().text = "D_0_0".into();
    println!("tuning_resistor: XP labelled D_0_0");
    assert!(!check_labels(&indexed, &case).is_empty());
}

fn first(name: &str) -> Case {
    cases().into_iter().find(|c| c.name == name).unwrap()
}

fn shapes_mut(layout: &mut Layout, layer: LayerId) -> &mut Vec<Rect> {
    layout.shapes.get_mut(&layer).unwrap()
}

#[test]
fn gate_check_sees_a_length_off_by_one_step() {
    let dir = scratch("readback", "gates_off");
    for case in [first("nmos_2x3"), first("pmos_3x2_w0p3_l0p45_nf1")] {
        let (_, mut layout) = written(&case, &dir);
        let devices = find_devices(&layout);
        let k = devices.fingers[devices.rows[0][1]][0];
        shapes_mut(&mut layout, GATPOLY)[k].x1 += 5;
        println!("{}: finger 5 nm long", case.name);
        assert!(!check_gates(&layout, &case).is_empty());
        shapes_mut(&mut layout, GATPOLY)[k].x1 -= 5;
        assert!(check_gates(&layout, &case).is_empty());

        // end the finger at the diffusion's edge
        let top = devices.diffusions[devices.rows[0][1]].y1;
        shapes_mut(&mut layout, GATPOLY)[k].y1 = top;
        println!("{}: finger without end cap", case.name);
        assert!(!check_gates(&layout, &case).is_empty());
    }
}

#[test]
fn label_check_sees_swapped_and_stray_labels() {
    let dir = scratch("readback", "labels_off");
    for case in [first("nmos_2x3"), first("pmos_3x2_w36_l0p5_nf4")] {
        let (_, layout) = written(&case, &dir);
        for (a, b) in [("D_1_1", "S_1_1"), ("G_0_0", "S_0_0"), ("D_0_0", "D_0_1"), ("G_1_1", case.bulk())] {
            let mut swapped = layout.clone();
            for label in &mut swapped.labels {
                if label.text == a {
                    label.text = b.to_string();
                } else if label.text == b {
                    label.text = a.to_string();
                }
            }
            println!("{}: labels {a} and {b} swapped", case.name);
            assert!(!check_labels(&swapped, &case).is_empty());
        }

        // move a label off its strap, then drop one
        let mut stray = layout.clone();
        let label = stray.labels.iter_mut().find(|l| l.text == "G_0_1").unwrap();
        label.y -= 200;
        println!("{}: label G_0_1 moved off its strap", case.name);
        assert!(!check_labels(&stray, &case).is_empty());
        let mut missing = layout.clone();
        missing.labels.retain(|l| l.text != "S_1_0");
        println!("{}: label S_1_0 dropped", case.name);
        assert!(!check_labels(&missing, &case).is_empty());
    }
}

#[test]
fn tie_check_holds_the_implant_limits_exactly() {
    let dir = scratch("readback", "ties_off");
    for case in [first("nmos_2x3"), first("pmos_2x3")] {
        let (_, mut layout) = written(&case, &dir);
        let tie = find_devices(&layout).ties[0];
        let psd = shapes_mut(&mut layout, PSD);
        if case.pmos {
            // draw pSD below the n+ tie at exactly pSD.d1, then 5 nm closer
            psd.push(Rect::new(tie.x0, tie.y0 - PSD_D1 - 1000, tie.x1, tie.y0 - PSD_D1));
            assert!(check_ties(&layout, &case).is_empty());
            shapes_mut(&mut layout, PSD).last_mut().unwrap().y1 += 5;
        } else {
            // draw the tie's pSD at exactly pSD.c1, then 5 nm short
            psd.retain(|p| !p.overlaps(&tie));
            psd.push(tie.grow(PSD_C1));
            assert!(check_ties(&layout, &case).is_empty());
            shapes_mut(&mut layout, PSD).last_mut().unwrap().x1 -= 5;
        }
        println!("{}: implant 5 nm past its limit", case.name);
        assert!(!check_ties(&layout, &case).is_empty());

        // drop the tie's contacts
        let (_, mut layout) = written(&case, &dir);
        shapes_mut(&mut layout, CONT).retain(|c| !tie.contains(c));
        println!("{}: tie without contacts", case.name);
        assert!(!check_ties(&layout, &case).is_empty());
    }
}

#[test]
fn oxide_check_holds_the_extensions_exactly() {
    let dir = scratch("readback", "oxide_off");
    for case in [first("nmos_2x3"), first("pmos_3x2_w36_l0p5_nf4")] {
        let (_, mut layout) = written(&case, &dir);
        let devices = find_devices(&layout);
        let poly = layout.on(GATPOLY).to_vec();

        // draw the least oxide that keeps TGO.a and TGO.c
        let mut least: Option<Rect> = None;
        for (d, a) in devices.diffusions.iter().enumerate() {
            let mut need = vec![a.grow(TGO_A)];
            need.extend(devices.fingers[d].iter().map(|&k| poly[k].intersection(a).grow(TGO_C)));
            for r in need {
                least = Some(
                    least.map_or(r, |b| Rect::new(b.x0.min(r.x0), b.y0.min(r.y0), b.x1.max(r.x1), b.y1.max(r.y1))),
                );
            }
        }
        *shapes_mut(&mut layout, THICKGATEOX) = vec![least.unwrap()];
        assert!(check_oxide_and_well(&layout, &case).is_empty());
        for side in 0..4 {
            let mut short = layout.clone();
            let oxide = &mut shapes_mut(&mut short, THICKGATEOX)[0];
            match side {
                0 => oxide.x0 += 5,
                1 => oxide.y0 += 5,
                2 => oxide.x1 -= 5,
                _ => oxide.y1 -= 5,
            }
            println!("{}: oxide 5 nm short on side {side}", case.name);
            assert!(!check_oxide_and_well(&short, &case).is_empty());
        }

        // draw the well at exactly NW.c1, then 5 nm short
        if case.pmos {
            let all = devices
                .diffusions
                .iter()
                .map(|a| a.grow(NW_C1))
                .reduce(|b, r| Rect::new(b.x0.min(r.x0), b.y0.min(r.y0), b.x1.max(r.x1), b.y1.max(r.y1)));
            *shapes_mut(&mut layout, NWELL) = vec![all.unwrap()];
            assert!(check_oxide_and_well(&layout, &case).is_empty());
            shapes_mut(&mut layout, NWELL)[0].y1 -= 5;
            println!("{}: NWell 5 nm short", case.name);
            assert!(!check_oxide_and_well(&layout, &case).is_empty());
        }
    }
}

#[test]
fn reader_refuses_missing_garbled_and_bent_files() {
    let dir = scratch("readback", "reader");
    assert!(read_gds(&dir.join("absent.gds")).is_err());

    // cut a good file in half
    let (cell, _) = written(&first("nmos_1x1"), &dir);
    let path = dir.join("nmos_1x1.gds");
    let bytes = std::fs::read(&path).unwrap();
    let cut = dir.join("cut.gds");
    std::fs::write(&cut, &bytes[..bytes.len() / 2]).unwrap();
    println!("reader: cut file");
    assert!(read_gds(&cut).is_err());

    // draw an L-shaped boundary
    let mut structure = GdsStruct::new(cell.name.clone());
    let xy = [(0, 0), (200, 0), (200, 100), (100, 100), (100, 200), (0, 200), (0, 0)];
    structure.elems.push(GdsElement::GdsBoundary(GdsBoundary {
        layer: 8,
        datatype: 0,
        xy: xy.iter().map(|&(x, y)| GdsPoint::new(x, y)).collect(),
        ..Default::default()
    }));
    let mut lib = GdsLibrary::new("bent");
    lib.structs.push(structure);
    let bent = dir.join("bent.gds");
    lib.save(&bent).unwrap();
    println!("reader: L-shaped boundary");
    assert!(read_gds(&bent).unwrap_err().contains("not a rectangle"));
}

fn nm(value: &LefDecimal) -> Result<i64, String> {
    let scaled = (*value * LefDecimal::new(1000, 0)).normalize();
    if scaled.scale() != 0 {
        return Err(format!("{value} um is finer than 1 nm"));
    }
    i64::try_from(scaled.mantissa()).map_err(|_| format!("{value} um is out of range"))
}

/// Rectangles of Metal1 geometry, failing on any other layer or shape.
fn lef_rects(what: &str, layers: &[lef21::LefLayerGeometries], problems: &mut Vec<String>) -> Vec<Rect> {
    let mut rects = Vec::new();
    for layer in layers {
        if layer.layer_name != "Metal1" {
            problems.push(format!("{what}: geometry on {}", layer.layer_name));
        }
        for geometry in &layer.geometries {
            match geometry {
                LefGeometry::Shape(LefShape::Rect(a, b)) => match (nm(&a.x), nm(&a.y), nm(&b.x), nm(&b.y)) {
                    (Ok(x0), Ok(y0), Ok(x1), Ok(y1)) => rects.push(Rect::new(x0, y0, x1, y1)),
                    _ => problems.push(format!("{what}: rectangle {a} {b} is off the 1 nm grid")),
                },
                other => problems.push(format!("{what}: {other:?} is not a rectangle")),
            }
        }
    }
    rects
}

fn count(rects: impl IntoIterator<Item = Rect>) -> BTreeMap<Rect, usize> {
    let mut counts = BTreeMap::new();
    for r in rects {
        *counts.entry(r).or_insert(0) += 1;
    }
    counts
}

fn differ<T: Ord + Clone + std::fmt::Debug>(
    what: &str,
    lef: &BTreeMap<T, usize>,
    gds: &BTreeMap<T, usize>,
) -> Option<String> {
    if lef == gds {
        return None;
    }
    let only = |a: &BTreeMap<T, usize>, b: &BTreeMap<T, usize>| -> Vec<T> {
        a.iter().filter(|(k, &n)| b.get(*k).copied().unwrap_or(0) < n).map(|(k, _)| k.clone()).take(3).collect()
    };
    Some(format!("{what}: only in the LEF {:?}, only in the GDS {:?}", only(lef, gds), only(gds, lef)))
}

/// Holds the abstract to the layout read back: units, pins, port rectangles, obstructions and size.
fn check_lef(layout: &Layout, lef: &LefLibrary, case: &Case) -> Vec<String> {
    let mut problems = Vec::new();
    if lef.macros.len() != 1 {
        return vec![format!("{} macros, not one", lef.macros.len())];
    }
    let lef_macro = &lef.macros[0];
    if lef_macro.name != case.name {
        problems.push(format!("macro {}, not {}", lef_macro.name, case.name));
    }

    // match the database units
    let dbu = lef.units.as_ref().and_then(|u| u.database_microns.clone());
    if dbu != Some(LefDbuPerMicron(1000)) {
        problems.push(format!("database units {dbu:?}, not 1000 per micron"));
    }
    if let Some(LefDbuPerMicron(per_um)) = dbu {
        let lef_unit = 1e-6 / per_um as f64;
        if ((lef_unit - layout.db_unit) / layout.db_unit).abs() > 1e-9 {
            problems.push(format!("LEF unit {lef_unit} m against the GDS unit {} m", layout.db_unit));
        }
    }

    // name the pins in port order
    let names: Vec<String> = lef_macro.pins.iter().map(|p| p.name.clone()).collect();
    if names != case.ports() {
        problems.push(format!("pins {names:?}, not the ports {:?}", case.ports()));
    }

    // collect the Metal1 that carries each net's label
    let metal = layout.on(METAL1);
    let mut labelled: BTreeMap<String, BTreeSet<Rect>> = BTreeMap::new();
    for label in layout.labels.iter().filter(|l| l.layer == METAL1_TEXT) {
        let under = metal.iter().filter(|m| m.holds(label.x, label.y)).copied();
        labelled.entry(label.text.clone()).or_default().extend(under);
    }
    let pin_metal: BTreeSet<Rect> = labelled.values().flatten().copied().collect();

    for pin in &lef_macro.pins {
        let layers: Vec<_> = pin.ports.iter().flat_map(|p| p.layers.iter().cloned()).collect();
        let rects = lef_rects(&format!("pin {}", pin.name), &layers, &mut problems);
        let gds = labelled.get(&pin.name).cloned().unwrap_or_default();
        let lef_set = count(rects.iter().copied().collect::<BTreeSet<_>>());
        if let Some(problem) = differ(&format!("pin {}", pin.name), &lef_set, &count(gds)) {
            problems.push(problem);
        }
    }
    for net in labelled.keys() {
        if !names.contains(net) {
            problems.push(format!("the GDS labels {net}, which has no pin"));
        }
    }

    // cover the rest of the metal
    let obs = lef_rects("obstruction", &lef_macro.obs, &mut problems);
    let rest = metal.iter().copied().filter(|m| !pin_metal.contains(m));
    if let Some(problem) = differ("obstructions", &count(obs), &count(rest)) {
        problems.push(problem);
    }

    // match the frame
    let frame = layout.bbox().unwrap();
    let size = lef_macro.size.as_ref().map(|(w, h)| (nm(w), nm(h)));
    if size != Some((Ok(frame.x1 - frame.x0), Ok(frame.y1 - frame.y0))) {
        problems.push(format!("size {size:?} against the layout's frame {frame:?}"));
    }
    let origin = lef_macro.origin.as_ref().map(|p| (nm(&p.x), nm(&p.y)));
    if origin != Some((Ok(-frame.x0), Ok(-frame.y0))) {
        problems.push(format!("origin {origin:?} against the layout's frame {frame:?}"));
    }
    problems
}

fn written_lef(case: &Case, dir: &Path) -> (Layout, LefLibrary) {
    let (cell, layout) = written(case, dir);
    let path = dir.join(format!("{}.lef", case.name));
    ammlay::lef::save(&cell, &path).unwrap();
    let lef = LefLibrary::open(&path).unwrap_or_else(|e| panic!("cannot read {}: {e:?}", path.display()));
    (layout, lef)
}

#[test]
fn abstracts_agree_with_the_layout() {
    let dir = scratch("readback", "lef");
    for case in cases() {
        let (layout, lef) = written_lef(&case, &dir);
        report(&case, "LEF against GDS", &check_lef(&layout, &lef, &case));
    }
}

/// A named change to an abstract read back.
type Fault = (&'static str, Box<dyn Fn(&mut LefLibrary)>);

#[test]
fn lef_check_sees_each_kind_of_fault() {
    let dir = scratch("readback", "lef_off");
    for case in [first("nmos_2x3"), first("pmos_3x2_w36_l0p5_nf4")] {
        let (layout, lef) = written_lef(&case, &dir);
        assert!(check_lef(&layout, &lef, &case).is_empty());
        let shift = |point: &mut lef21::LefPoint| point.x += LefDecimal::new(5, 3);
        let faults: Vec<Fault> = vec![
            ("pin renamed", Box::new(|l| l.macros[0].pins[1].name = "G_0_9".into())),
            ("pins in another order", Box::new(|l| l.macros[0].pins.swap(0, 2))),
            (
                "units of 2000 per micron",
                Box::new(|l| l.units.as_mut().unwrap().database_microns = Some(LefDbuPerMicron(2000))),
            ),
            (
                "pin rectangle 5 nm off",
                Box::new(move |l| {
                    if let LefGeometry::Shape(LefShape::Rect(a, b)) =
                        &mut l.macros[0].pins[4].ports[0].layers[0].geometries[0]
                    {
                        shift(a);
                        shift(b);
                    }
                }),
            ),
            (
                "obstruction rectangle 5 nm off",
                Box::new(move |l| {
                    if let LefGeometry::Shape(LefShape::Rect(a, b)) = &mut l.macros[0].obs[0].geometries[3] {
                        shift(a);
                        shift(b);
                    }
                }),
            ),
            (
                "obstruction dropped",
                Box::new(|l| {
                    l.macros[0].obs[0].geometries.pop();
                }),
            ),
            (
                "bulk spine dropped from its pin",
                Box::new(|l| {
                    l.macros[0].pins.last_mut().unwrap().ports[0].layers[0].geometries.pop();
                }),
            ),
            (
                "pin rectangle as an obstruction too",
                Box::new(|l| {
                    let strap = l.macros[0].pins[0].ports[0].layers[0].geometries[0].clone();
                    l.macros[0].obs[0].geometries.push(strap);
                }),
            ),
        ];
        for (what, plant) in faults {
            let mut broken = lef.clone();
            plant(&mut broken);
            println!("{}: {what}", case.name);
            assert!(!check_lef(&layout, &broken, &case).is_empty(), "{}: {what} passed", case.name);
        }
    }
}

#[test]
fn lef_reader_refuses_a_missing_or_cut_file() {
    let dir = scratch("readback", "lef_reader");
    assert!(LefLibrary::open(dir.join("absent.lef")).is_err());
    let (cell, _) = written(&first("nmos_1x1"), &dir);
    let text = ammlay::lef::text(&cell).unwrap();
    let cut = dir.join("cut.lef");
    std::fs::write(&cut, &text[..text.len() / 2]).unwrap();
    println!("LEF reader: cut file");
    assert!(LefLibrary::open(&cut).is_err());
}
