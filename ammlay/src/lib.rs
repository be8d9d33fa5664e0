//! Ammlay: SG13G2 layout primitives and an array compiler

pub mod cells;
pub mod gds;
pub mod geometry;
pub mod latchup;
pub mod lef;
pub mod netlist;
pub mod placement;
pub mod pole_core;
pub mod primitives;
pub mod reference;
pub mod route;
pub mod sizes;
pub mod spacing;
pub mod tech;
pub mod tiler;
pub mod tuning_resistor;
