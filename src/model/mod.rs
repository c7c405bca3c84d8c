//! Tables and model files

pub mod arc;
pub mod driver;
pub mod noise;
pub mod syntax;
pub mod table;

use std::path::{Path, PathBuf};

pub fn model_path(build: &Path, corner: &str, cell: &str) -> PathBuf {
    build.join("models").join(corner).join(format!("{cell}.csm"))
}
