//! Read-back of routes

mod common;

use ammlay::geometry::{Point, Rect as CellRect};
use ammlay::placement::Cell;
use ammlay::route::{Axis, RouteError, Router, Terminal};
use ammlay::tech::{ACTIV, METAL1, METAL2, METAL3};
use common::{LayerId, Rect};
use std::collections::HashMap;

// layers of the kit's layer map, and the values of its layout rules in nm
const M1: LayerId = (8, 0);
const V1: LayerId = (19, 0);
const M2: LayerId = (10, 0);
const V2: LayerId = (29, 0);
const M3: LayerId = (30, 0);
const CUT_SIDE: i64 = 190;
const ENDCAP: i64 = 50;
const M1_WIDTH: i64 = 160;
const MN_WIDTH: i64 = 200;
const MN_AREA: i128 = 144_000;

/// Shapes by GDS layer, as the cell holds them.
fn cell_shapes(cell: &Cell) -> HashMap<LayerId, Vec<Rect>> {
    let mut shapes: HashMap<LayerId, Vec<Rect>> = HashMap::new();
    for shape in &cell.shapes {
        let r = shape.rect;
        shapes.entry((shape.layer.number, shape.layer.datatype)).or_default().push(Rect::new(r.x0, r.y0, r.x1, r.y1));
    }
    shapes
}

fn on(shapes: &HashMap<LayerId, Vec<Rect>>, layer: LayerId) -> Vec<Rect> {
    shapes.get(&layer).cloned().unwrap_or_default()
}

/// Checks every cut's size and the enclosure of the metal below and above it.
fn check_cuts(shapes: &HashMap<LayerId, Vec<Rect>>) -> usize {
    let mut count = 0;
    for (cut, below, above) in [(V1, M1, M2), (V2, M2, M3)] {
        for via in on(shapes, cut) {
            assert_eq!((via.x1 - via.x0, via.y1 - via.y0), (CUT_SIDE, CUT_SIDE), "cut {via:?} on {cut:?}");
            for metal in [below, above] {
                let best = on(shapes, metal).iter().filter(|m| m.contains(&via)).map(|m| m.inset(&via)).max();
                let inset = best.unwrap_or_else(|| panic!("cut {via:?} on {cut:?} has no landing on {metal:?}"));
                assert!(inset >= ENDCAP, "cut {via:?} on {cut:?} is enclosed by {inset} nm on {metal:?}");
            }
            count += 1;
        }
    }
    count
}

/// Checks that no shape on a metal is narrower than the metal's width.
fn check_widths(shapes: &HashMap<LayerId, Vec<Rect>>) {
    for (layer, least) in [(M1, M1_WIDTH), (M2, MN_WIDTH), (M3, MN_WIDTH)] {
        for rect in on(shapes, layer) {
            let narrow = (rect.x1 - rect.x0).min(rect.y1 - rect.y0);
            assert!(narrow >= least, "{rect:?} on {layer:?} is {narrow} nm wide");
        }
    }
}

fn find(parent: &mut [usize], i: usize) -> usize {
    let mut root = i;
    while parent[root] != root {
        root = parent[root];
    }
    parent[i] = root;
    root
}

fn unite(parent: &mut [usize], i: usize, j: usize) {
    let (a, b) = (find(parent, i), find(parent, j));
    parent[a] = b;
}

/// Pieces of metal on each layer and the pieces joined through cuts, as the index of each shape's group.
fn connectivity(shapes: &HashMap<LayerId, Vec<Rect>>) -> (Vec<(LayerId, Rect)>, Vec<usize>, Vec<usize>) {
    let mut nodes: Vec<(LayerId, Rect)> = Vec::new();
    for layer in [M1, V1, M2, V2, M3] {
        nodes.extend(on(shapes, layer).into_iter().map(|r| (layer, r)));
    }
    let mut per_layer: Vec<usize> = (0..nodes.len()).collect();
    let mut through: Vec<usize> = (0..nodes.len()).collect();
    for i in 0..nodes.len() {
        for j in i + 1..nodes.len() {
            let ((la, a), (lb, b)) = (nodes[i], nodes[j]);
            if la == lb && a.joins(&b) {
                unite(&mut per_layer, i, j);
                unite(&mut through, i, j);
            }
            let cut_pair = [(V1, M1), (V1, M2), (V2, M2), (V2, M3)];
            if cut_pair.iter().any(|&(c, m)| (la, lb) == (c, m) || (la, lb) == (m, c)) && a.overlaps(&b) {
                unite(&mut through, i, j);
            }
        }
    }
    let per: Vec<usize> = (0..nodes.len()).map(|i| find(&mut per_layer, i)).collect();
    let all: Vec<usize> = (0..nodes.len()).map(|i| find(&mut through, i)).collect();
    (nodes, per, all)
}

fn group_of(nodes: &[(LayerId, Rect)], groups: &[usize], layer: LayerId, rect: Rect) -> usize {
    let found = nodes.iter().position(|&(l, r)| l == layer && r == rect);
    let i = found.unwrap_or_else(|| panic!("{rect:?} is not on {layer:?}"));
    groups[i]
}

fn distinct(mut groups: Vec<usize>) -> usize {
    groups.sort_unstable();
    groups.dedup();
    groups.len()
}

/// Four horizontal Metal1 straps of net G, three crossed by x = 0 and one off to the side, and a Metal2 terminal.
fn gate_cell() -> (Cell, Vec<Terminal>) {
    let mut cell = Cell::new("route_probe");
    let mut terminals = Vec::new();
    for (layer, rect) in [
        (METAL1, CellRect::new(-500, 0, 500, 160)),
        (METAL1, CellRect::new(-700, 2000, 300, 2160)),
        (METAL1, CellRect::new(-200, 4000, 800, 4160)),
        (METAL1, CellRect::new(2000, 6000, 3000, 6160)),
        (METAL2, CellRect::new(-1500, 8000, -1000, 8400)),
    ] {
        cell.rect(layer, rect);
        terminals.push(Terminal::new("G", layer, rect));
    }
    (cell, terminals)
}

/// Checks a routed gate cell: cut sizes and enclosures, widths, one piece of Metal2, every terminal joined.
fn check_gate_route(shapes: &HashMap<LayerId, Vec<Rect>>) {
    let cuts = check_cuts(shapes);
    assert_eq!(cuts, 4, "one Via1 for each Metal1 terminal");
    check_widths(shapes);

    let (nodes, per_layer, through) = connectivity(shapes);
    let metal2: Vec<usize> = nodes.iter().zip(&per_layer).filter(|(n, _)| n.0 == M2).map(|(_, &g)| g).collect();
    assert_eq!(distinct(metal2), 1, "Metal2 of the route is one piece");
    assert!(on(shapes, M3).is_empty() && on(shapes, V2).is_empty());

    let terminals = [
        (M1, Rect::new(-500, 0, 500, 160)),
        (M1, Rect::new(-700, 2000, 300, 2160)),
        (M1, Rect::new(-200, 4000, 800, 4160)),
        (M1, Rect::new(2000, 6000, 3000, 6160)),
        (M2, Rect::new(-1500, 8000, -1000, 8400)),
    ];
    let groups: Vec<usize> = terminals.iter().map(|&(l, r)| group_of(&nodes, &through, l, r)).collect();
    assert_eq!(distinct(groups), 1, "every terminal is joined through the cuts");
}

fn route_gate(cell: &mut Cell, terminals: &[Terminal]) -> Result<(), RouteError> {
    let mut router = Router::new(cell);
    router.track(METAL2, Axis::Vertical, 0, 200, terminals)
}

#[test]
fn joins_terminals_with_a_track() {
    println!("route a Metal2 track over five terminals and read the cell back");
    let (mut cell, terminals) = gate_cell();
    route_gate(&mut cell, &terminals).unwrap();
    check_gate_route(&cell_shapes(&cell));
}

#[test]
fn joins_terminals_in_a_written_gds() {
    println!("write the routed cell to GDS and read it back");
    let (mut cell, terminals) = gate_cell();
    route_gate(&mut cell, &terminals).unwrap();
    let path = common::scratch("route", "gds").join("route_probe.gds");
    ammlay::gds::save(&cell, &path).unwrap();
    let layout = common::read_gds(&path).unwrap();
    assert_eq!(layout.name, "route_probe");
    check_gate_route(&layout.shapes);
}

#[test]
fn joins_metal1_terminals_on_a_metal3_row() {
    println!("route a Metal3 row over two vertical Metal1 terminals, one crossed and one reached by a stub");
    let mut cell = Cell::new("row");
    let crossed = CellRect::new(0, 0, 160, 2000);
    let beside = CellRect::new(3000, 3000, 3160, 4000);
    cell.rect(METAL1, crossed);
    cell.rect(METAL1, beside);
    let terminals = [Terminal::new("D", METAL1, crossed), Terminal::new("D", METAL1, beside)];
    Router::new(&mut cell).track(METAL3, Axis::Horizontal, 1000, 300, &terminals).unwrap();

    let shapes = cell_shapes(&cell);
    assert_eq!(check_cuts(&shapes), 4, "a Via1 and a Via2 for each terminal");
    check_widths(&shapes);
    for landing in on(&shapes, M2) {
        let area = (landing.x1 - landing.x0) as i128 * (landing.y1 - landing.y0) as i128;
        assert!(area >= MN_AREA, "the Metal2 landing {landing:?} holds {area} nm2");
    }
    let track = on(&shapes, M3).into_iter().find(|r| r.y0 == 850 && r.y1 == 1150);
    assert!(track.is_some(), "no 300 nm Metal3 track at y = 1 um");
    let (nodes, per_layer, through) = connectivity(&shapes);
    let metal3: Vec<usize> = nodes.iter().zip(&per_layer).filter(|(n, _)| n.0 == M3).map(|(_, &g)| g).collect();
    assert_eq!(distinct(metal3), 1, "Metal3 of the route is one piece");
    let ends = [(M1, Rect::new(0, 0, 160, 2000)), (M1, Rect::new(3000, 3000, 3160, 4000))];
    let groups: Vec<usize> = ends.iter().map(|&(l, r)| group_of(&nodes, &through, l, r)).collect();
    assert_eq!(distinct(groups), 1, "both terminals are joined through the cuts");
}

#[test]
fn stacks_vias_from_metal1_to_metal3() {
    println!("draw a via stack and check its cuts, landings and the lone Metal2 landing's area");
    let mut cell = Cell::new("stack");
    Router::new(&mut cell).via_stack("A", Point::new(1000, 500), METAL1, METAL3).unwrap();
    let shapes = cell_shapes(&cell);
    assert_eq!(check_cuts(&shapes), 2);
    check_widths(&shapes);
    let metal2 = on(&shapes, M2);
    assert_eq!(metal2.len(), 1);
    let landing = metal2[0];
    let area = (landing.x1 - landing.x0) as i128 * (landing.y1 - landing.y0) as i128;
    assert!(area >= MN_AREA, "the Metal2 landing holds {area} nm2");
    let (nodes, _, through) = connectivity(&shapes);
    assert_eq!(distinct(through), 1, "{nodes:?}");
}

#[test]
fn stacks_in_either_direction() {
    println!("a stack from Metal3 down to Metal1 draws the same shapes");
    let mut up = Cell::new("up");
    let mut down = Cell::new("down");
    Router::new(&mut up).via_stack("A", Point::new(0, 0), METAL1, METAL3).unwrap();
    Router::new(&mut down).via_stack("A", Point::new(0, 0), METAL3, METAL1).unwrap();
    assert_eq!(up.shapes, down.shapes);
}

/// A Metal2 wire of net B and a cell that holds it.
fn neighbour() -> (Cell, Terminal) {
    let mut cell = Cell::new("space");
    let other = CellRect::new(0, 0, 4000, 200);
    cell.rect(METAL2, other);
    (cell, Terminal::new("B", METAL2, other))
}

fn strap_at(gap: i64) -> (Result<(), RouteError>, usize) {
    let (mut cell, other) = neighbour();
    let result = {
        let mut router = Router::new(&mut cell);
        router.claim(&other).unwrap();

        // run a 200 nm strap of net A along the wire of net B, its lower edge the gap above
        let y = 200 + gap + 100;
        router.strap("A", METAL2, Point::new(500, y), Point::new(3500, y), 200)
    };
    (result, cell.shapes.len())
}

#[test]
fn refuses_a_strap_inside_the_spacing_of_another_net() {
    println!("Metal2 strap 5 nm inside M2.b of net B");
    let (result, count) = strap_at(205);
    match result {
        Err(RouteError::Conflict { net, other, layer, .. }) => {
            assert_eq!((net.as_str(), other.as_str(), layer), ("A", "B", "Metal2"));
        }
        other => panic!("a strap 205 nm from net B was not refused: {other:?}"),
    }
    assert_eq!(count, 1, "a refused route draws nothing");
    let message = strap_at(205).0.unwrap_err().to_string();
    assert!(message.contains("net A") && message.contains("net B") && message.contains("M2.b"), "{message}");
}

#[test]
fn accepts_a_strap_at_or_outside_the_spacing() {
    for gap in [210, 215] {
        println!("Metal2 strap {gap} nm from net B");
        let (result, count) = strap_at(gap);
        assert_eq!(result, Ok(()));
        assert_eq!(count, 2);
    }
}

#[test]
fn refuses_touching_and_overlapping_straps() {
    for gap in [0, -100] {
        println!("Metal2 strap {gap} nm from net B");
        assert!(matches!(strap_at(gap).0, Err(RouteError::Conflict { .. })));
    }
}

#[test]
fn refuses_a_corner_inside_the_spacing() {
    println!("a strap corner 150 nm by 150 nm off net B's corner (212 nm) passes, 145 by 145 (205 nm) fails");
    for (offset, refused) in [(150, false), (145, true)] {
        let (mut cell, other) = neighbour();
        let mut router = Router::new(&mut cell);
        router.claim(&other).unwrap();
        let x = 4000 + offset;
        let y = 200 + offset + 100;
        let result = router.strap("A", METAL2, Point::new(x + 100, y), Point::new(x + 1000, y), 200);
        assert_eq!(result.is_err(), refused, "corner offset {offset} nm: {result:?}");
    }
}

#[test]
fn refuses_a_track_stub_beside_another_net() {
    println!("Metal1 of net S 5 nm inside and outside M1.b of a track's landing on Metal1");
    for (gap, refused) in [(175, true), (185, false)] {
        let (mut cell, terminals) = gate_cell();

        // the Metal1 landing on the first terminal reaches down to y = -65
        let other = CellRect::new(-1000, -65 - gap - 200, 1000, -65 - gap);
        cell.rect(METAL1, other);
        let mut router = Router::new(&mut cell);
        router.claim(&Terminal::new("S", METAL1, other)).unwrap();
        let result = router.track(METAL2, Axis::Vertical, 0, 200, &terminals[..1]);
        assert_eq!(result.is_err(), refused, "gap {gap} nm: {result:?}");
    }
}

#[test]
fn keeps_cuts_of_one_net_apart() {
    println!("two stacks of net A on one plate whose Via1 cuts lie 215 nm apart fail V1.b, 225 nm pass");
    for (gap, refused) in [(215, true), (225, false)] {
        let mut cell = Cell::new("cuts");
        let plate = CellRect::new(-1000, -1000, 2000, 1000);
        let plates = [(METAL1, plate), (METAL2, plate)];
        for (layer, rect) in plates {
            cell.rect(layer, rect);
        }
        let mut router = Router::new(&mut cell);
        for (layer, rect) in plates {
            router.claim(&Terminal::new("A", layer, rect)).unwrap();
        }
        router.via_stack("A", Point::new(0, 0), METAL1, METAL2).unwrap();
        let result = router.via_stack("A", Point::new(190 + gap, 0), METAL1, METAL2);
        match result {
            Err(RouteError::Conflict { net, other, layer, .. }) => {
                assert!(refused, "gap {gap} nm was refused");
                assert_eq!((net.as_str(), other.as_str(), layer), ("A", "A", "Via1"));
            }
            Ok(()) => assert!(!refused, "gap {gap} nm was accepted"),
            Err(other) => panic!("{other}"),
        }
    }
}

#[test]
fn refuses_a_notch_in_its_own_net() {
    println!("two Metal1 straps of net A 175 nm apart fail M1.b, 185 nm pass, and a plate under both closes the gap");
    for (gap, plate, refused) in [(175, false, true), (185, false, false), (175, true, false)] {
        let mut cell = Cell::new("notch");
        let base = CellRect::new(-1000, -1000, 2000, 1000);
        if plate {
            cell.rect(METAL1, base);
        }
        let mut router = Router::new(&mut cell);
        if plate {
            router.claim(&Terminal::new("A", METAL1, base)).unwrap();
        }

        // run two 200 nm straps side by side
        router.strap("A", METAL1, Point::new(0, 0), Point::new(0, 800), 200).unwrap();
        let x = 200 + gap;
        let result = router.strap("A", METAL1, Point::new(x, 0), Point::new(x, 800), 200);
        assert_eq!(result.is_err(), refused, "gap {gap} nm, plate {plate}: {result:?}");
        if let Err(RouteError::Conflict { net, other, layer, .. }) = result {
            assert_eq!((net.as_str(), other.as_str(), layer), ("A", "A", "Metal1"));
        }
    }
}

#[test]
fn refuses_an_unnamed_shape_nearby() {
    println!("metal of no claimed net 100 nm from a strap is refused");
    let mut cell = Cell::new("unnamed");
    cell.rect(METAL3, CellRect::new(0, 0, 1000, 200));
    let result = Router::new(&mut cell).strap("A", METAL3, Point::new(100, 400), Point::new(900, 400), 200);
    match result {
        Err(RouteError::Conflict { other, .. }) => assert_eq!(other, ammlay::route::UNNAMED),
        other => panic!("{other:?}"),
    }
}

#[test]
fn joins_a_shape_of_its_own_net() {
    println!("a strap may overlap the metal of its own net");
    let (mut cell, other) = neighbour();
    let mut router = Router::new(&mut cell);
    router.claim(&other).unwrap();
    router.strap("B", METAL2, Point::new(2000, 100), Point::new(2000, 3000), 200).unwrap();
}

#[test]
fn refuses_bad_requests() {
    println!("narrow, diagonal, off-layer, mixed-net and undrawn requests fail");
    let (mut cell, terminals) = gate_cell();
    let mut router = Router::new(&mut cell);
    assert!(matches!(
        router.strap("A", METAL2, Point::new(0, 0), Point::new(0, 1000), 190),
        Err(RouteError::Narrow { .. })
    ));
    assert!(matches!(
        router.strap("A", METAL1, Point::new(0, 0), Point::new(0, 1000), 150),
        Err(RouteError::Narrow { .. })
    ));
    assert!(matches!(
        router.strap("A", METAL2, Point::new(0, 0), Point::new(100, 1000), 200),
        Err(RouteError::Diagonal { .. })
    ));
    assert!(matches!(
        router.strap("A", ACTIV, Point::new(0, 0), Point::new(0, 1000), 200),
        Err(RouteError::NotRouting("Activ"))
    ));
    assert!(matches!(router.track(METAL2, Axis::Vertical, 0, 200, &[]), Err(RouteError::NoTerminals)));
    let mixed = [terminals[0].clone(), Terminal::new("D", METAL1, terminals[1].rect)];
    assert!(matches!(router.track(METAL2, Axis::Vertical, 0, 200, &mixed), Err(RouteError::MixedNets { .. })));
    let loose = Terminal::new("G", METAL1, CellRect::new(0, 9000, 1000, 9160));
    assert!(matches!(router.track(METAL2, Axis::Vertical, 0, 200, &[loose]), Err(RouteError::NotDrawn(_))));
}
