//! zephrc library

pub mod analysis;
pub mod case;
pub mod characterise;
pub mod kit;
pub mod model;
pub mod solver;
pub mod spice;
pub mod threads;
pub mod verify;
pub mod wire;
pub mod write;
