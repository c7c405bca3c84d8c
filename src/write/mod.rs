//! Output writers

pub mod liberty;
pub mod plot;
