//! Cell catalogue: the specification's cells, their logic, the corners, the build variants and the grids

pub mod cells;
pub mod corner;
pub mod grid;
pub mod logic;
pub mod variant;
