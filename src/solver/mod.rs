//! Transient solver

mod circuit;
mod measure;
mod mna;
mod transient;
mod waveform;

pub use circuit::{Circuit, NodeId, StageModel};
pub use measure::{Stats, Waveforms, crossing};
pub use transient::{Settings, transient};
pub use waveform::Waveform;

#[cfg(test)]
mod tests;
