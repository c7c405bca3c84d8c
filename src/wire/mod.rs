//! Wires

pub mod ladder;
