//! zephrc library

pub mod analysis;
pub mod case;
pub mod catalogue;
pub mod characterise;
pub mod kit;
pub mod model;
pub mod opensta;
pub mod scratch;
pub mod solver;
pub mod spice;
pub mod threads;
pub mod verify;
pub mod wire;
pub mod write;

/// A count with its noun, singular for one (`1 worker`, `2 workers`)
pub fn count(number: usize, noun: &str) -> String {
    if number == 1 { format!("1 {noun}") } else { format!("{number} {noun}s") }
}

#[cfg(test)]
mod layers;

#[cfg(test)]
mod tests {
    #[test]
    fn counts_take_the_plural_except_for_one() {
        assert_eq!(super::count(1, "worker"), "1 worker");
        assert_eq!(super::count(0, "cell"), "0 cells");
        assert_eq!(super::count(2, "ngspice run"), "2 ngspice runs");
    }
}
