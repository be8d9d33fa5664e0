//! GDS reading shared by the read-back tests
#![allow(dead_code)]

use gds21::{GdsElement, GdsLibrary, GdsPoint};
use std::collections::{BTreeSet, HashMap};
use std::path::{Path, PathBuf};

/// A kit layer as GDS layer and datatype.
pub type LayerId = (i16, i16);

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn grow(&self, d: i64) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }

    pub fn holds(&self, x: i64, y: i64) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && other.x1 <= self.x1 && self.y0 <= other.y0 && other.y1 <= self.y1
    }

    /// Overlap of positive area.
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    /// Overlap, or contact along an edge of positive length; a shared corner alone does not join.
    pub fn joins(&self, other: &Rect) -> bool {
        let w = self.x1.min(other.x1) - self.x0.max(other.x0);
        let h = self.y1.min(other.y1) - self.y0.max(other.y0);
        w >= 0 && h >= 0 && (w > 0 || h > 0)
    }

    pub fn intersection(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.max(other.x0), self.y0.max(other.y0), self.x1.min(other.x1), self.y1.min(other.y1))
    }

    /// Least distance from this rectangle's edges inward to another inside it.
    pub fn inset(&self, inner: &Rect) -> i64 {
        (inner.x0 - self.x0).min(self.x1 - inner.x1).min(inner.y0 - self.y0).min(self.y1 - inner.y1)
    }
}

#[derive(Clone, Debug)]
pub struct Label {
    pub layer: LayerId,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

/// The one structure of a GDS file, as rectangles by layer and labels.
#[derive(Clone, Debug, Default)]
pub struct Layout {
    pub name: String,
    pub db_unit: f64,
    pub shapes: HashMap<LayerId, Vec<Rect>>,
    pub labels: Vec<Label>,
}

impl Layout {
    pub fn on(&self, layer: LayerId) -> &[Rect] {
        self.shapes.get(&layer).map(Vec::as_slice).unwrap_or(&[])
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes
            .values()
            .flatten()
            .copied()
            .reduce(|a, b| Rect::new(a.x0.min(b.x0), a.y0.min(b.y0), a.x1.max(b.x1), a.y1.max(b.y1)))
    }
}

pub fn boundary_rect(xy: &[GdsPoint]) -> Option<Rect> {
    let mut points: Vec<(i64, i64)> = xy.iter().map(|p| (p.x as i64, p.y as i64)).collect();
    if points.len() == 5 && points[0] == points[4] {
        points.pop();
    }
    if points.len() != 4 {
        return None;
    }
    for k in 0..4 {
        let (a, b) = (points[k], points[(k + 1) % 4]);
        if (a.0 == b.0) == (a.1 == b.1) {
            return None;
        }
    }
    let xs: BTreeSet<i64> = points.iter().map(|p| p.0).collect();
    let ys: BTreeSet<i64> = points.iter().map(|p| p.1).collect();
    if xs.len() != 2 || ys.len() != 2 {
        return None;
    }
    Some(Rect::new(points[0].0, points[0].1, points[2].0, points[2].1))
}

pub fn read_gds(path: &Path) -> Result<Layout, String> {
    let lib = GdsLibrary::open(path).map_err(|e| format!("cannot read {}: {e:?}", path.display()))?;
    if lib.structs.len() != 1 {
        return Err(format!("{} holds {} structures, not one", path.display(), lib.structs.len()));
    }
    let structure = &lib.structs[0];
    let mut layout = Layout { name: structure.name.clone(), db_unit: lib.units.db_unit(), ..Default::default() };
    for elem in &structure.elems {
        match elem {
            GdsElement::GdsBoundary(b) => {
                let rect = boundary_rect(&b.xy).ok_or_else(|| {
                    format!("{}: a boundary on {}/{} is not a rectangle", layout.name, b.layer, b.datatype)
                })?;
                layout.shapes.entry((b.layer, b.datatype)).or_default().push(rect);
            }
            GdsElement::GdsTextElem(t) => layout.labels.push(Label {
                layer: (t.layer, t.texttype),
                text: t.string.clone(),
                x: t.xy.x as i64,
                y: t.xy.y as i64,
            }),
            other => return Err(format!("{}: unexpected element {other:?}", layout.name)),
        }
    }
    Ok(layout)
}

pub fn scratch(group: &str, test: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join(group).join(test);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}


pub fn sizes_file() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../sizing/sizes.toml")
}

/// Metal1, Via1, Metal2, Via2 and Metal3, bottom to top.
pub const ROUTE_LAYERS: [LayerId; 5] = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0)];

/// Builds the tile, writes its GDS and reads it back.
pub fn written(name: &str, dir: &Path) -> Layout {
    let cell = ammlay::cells::build(name, &ammlay::cells::Options::default()).unwrap_or_else(|e| panic!("{e}")).cell;
    let gds = dir.join(format!("{name}.gds"));
    ammlay::gds::save(&cell, &gds).unwrap();
    read_gds(&gds).unwrap_or_else(|e| panic!("{e}"))
}

/// Pieces of joined metal over Metal1 to Metal3 and their cuts, each shape tagged with its piece.
pub struct Pieces {
    pub shapes: Vec<(LayerId, Rect)>,
    pub piece: Vec<usize>,
}

impl Pieces {
    pub fn of(layout: &Layout) -> Pieces {
        let layers = ROUTE_LAYERS;
        let shapes: Vec<(LayerId, Rect)> =
            layers.iter().flat_map(|&layer| layout.on(layer).iter().map(move |&r| (layer, r))).collect();
        let mut parent: Vec<usize> = (0..shapes.len()).collect();
        fn root(parent: &mut [usize], mut k: usize) -> usize {
            while parent[k] != k {
                parent[k] = parent[parent[k]];
                k = parent[k];
            }
            k
        }

        // join shapes of one layer that touch, and each cut to the metal below and above it
        let stacked = |a: LayerId, b: LayerId| {
            let order = |l: LayerId| layers.iter().position(|&x| x == l).unwrap() as i64;
            (order(a) - order(b)).abs() == 1
        };
        for i in 0..shapes.len() {
            for j in i + 1..shapes.len() {
                let ((la, a), (lb, b)) = (shapes[i], shapes[j]);
                let joined = if la == lb { a.joins(&b) } else { stacked(la, lb) && a.overlaps(&b) };
                if joined {
                    let (ra, rb) = (root(&mut parent, i), root(&mut parent, j));
                    parent[ra] = rb;
                }
            }
        }
        let piece = (0..shapes.len()).map(|k| root(&mut parent, k)).collect();
        Pieces { shapes, piece }
    }

    /// The piece of the Metal1 that holds a point.
    pub fn at(&self, x: i64, y: i64) -> Option<usize> {
        self.shapes.iter().zip(&self.piece).find(|((layer, r), _)| *layer == ROUTE_LAYERS[0] && r.holds(x, y)).map(|(_, &p)| p)
    }
}
