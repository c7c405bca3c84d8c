//! zephrc library

pub mod characterise;
pub mod kit;
pub mod model;
pub mod solver;
pub mod spice;
pub mod write;
