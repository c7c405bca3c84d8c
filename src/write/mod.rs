//! Output writers

pub mod kit_error;
pub mod liberty;
pub mod library_report;
pub mod plot;
pub mod stage_report;
