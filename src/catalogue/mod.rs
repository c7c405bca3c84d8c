//! Cell catalogue: the specification's cells, their logic and the corners

pub mod cells;
pub mod corner;
pub mod logic;
