//! Wires

pub mod profile;
