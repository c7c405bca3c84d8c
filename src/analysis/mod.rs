//! Analyses beside the solver

pub mod ladder;
pub mod line;
pub mod sakurai;
pub mod stage;
