//! Array bounds of the library calls

use ammlay::primitives::unit_mos::{SizeError, UnitMos};
use ammlay::tech::Device;
use ammlay::tiler::{ArrayError, MosArray};

fn unit() -> UnitMos {
    UnitMos::new(Device::HvNmos, 2000, 500, 2).unwrap()
}

#[test]
fn refuses_arrays_past_the_bounds() {
    for (rows, columns) in [(257, 1), (1, 257), (257, 257), (usize::MAX, 1), (1, usize::MAX)] {
        println!("array {rows}x{columns}");
        assert_eq!(MosArray::new(unit(), rows, columns), Err(ArrayError::TooLarge { rows, columns }));
    }
}

#[test]
fn takes_arrays_at_the_bounds() {
    for (rows, columns) in [(256, 1), (1, 256), (256, 256)] {
        println!("array {rows}x{columns}");
        assert!(MosArray::new(unit(), rows, columns).is_ok());
    }
}

#[test]
fn refuses_a_unit_built_around_its_checks() {
    let long = UnitMos { l: 1_100_000_000, ..unit() };
    assert!(matches!(MosArray::new(long, 1, 1), Err(ArrayError::Unit(SizeError::TooLong { what: "L", .. }))));
    let many = UnitMos { fingers: 1000, w: 300_000, ..unit() };
    assert!(matches!(MosArray::new(many, 1, 1), Err(ArrayError::Unit(SizeError::TooMany { .. }))));
    let none = UnitMos { fingers: 0, ..unit() };
    assert!(matches!(MosArray::new(none, 1, 1), Err(ArrayError::Unit(SizeError::NoFingers))));
}
