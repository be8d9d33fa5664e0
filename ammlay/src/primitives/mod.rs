//! Layout primitives

pub mod mim;
pub mod ring;
pub mod tie;
pub mod unit_mos;
