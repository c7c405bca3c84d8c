//! Output writers

pub mod kit_error;
pub mod liberty;
pub mod plot;
