//! Tables and model files

pub mod driver;
pub mod syntax;
pub mod table;
