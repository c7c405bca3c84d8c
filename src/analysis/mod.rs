//! Analyses beside the solver

pub mod line;
pub mod sakurai;
pub mod stage;
