//! Layout primitives

pub mod tie;
pub mod unit_mos;
