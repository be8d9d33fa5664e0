//! Layout primitives

pub mod ddpair;
pub mod mim;
pub mod mirror;
pub mod ring;
pub mod tie;
pub mod unit_mos;
