//! Analyses beside the solver

pub mod sakurai;
