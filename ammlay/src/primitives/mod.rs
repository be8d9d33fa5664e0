//! Layout primitives

pub mod ring;
pub mod tie;
pub mod unit_mos;
