//! Checks against fresh ngspice runs

pub mod bench;
pub mod compare;
pub mod corners;
pub mod gates;
pub mod lines;
pub mod noise;
pub mod rc;
pub mod sta;
pub mod stages;
pub mod temperature;
