//! Wires

pub mod ladder;
pub mod profile;
