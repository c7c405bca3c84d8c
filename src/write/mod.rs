//! Output writers

pub mod liberty;
