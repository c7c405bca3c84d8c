//! Analyses beside the solver

pub mod sakurai;
pub mod stage;
