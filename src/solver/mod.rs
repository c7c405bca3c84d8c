//! Transient solver

mod circuit;
pub mod glitch;
mod measure;
mod mna;
mod transient;
mod waveform;

pub use circuit::{Circuit, NodeId, NodeStageModel, StageModel};
pub use measure::{Stats, Waveforms, crossing};
pub use transient::{Settings, transient};
pub use waveform::Waveform;

#[cfg(test)]
mod tests;
