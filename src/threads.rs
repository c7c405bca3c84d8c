//! Work shared among threads

use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};

/// Apply `work` to every item on at most `workers` threads, each taking the next item
/// as it finishes one, and return the results in the items' order.
pub fn map<T: Sync, R: Send>(items: &[T], workers: usize, work: impl Fn(usize, &T) -> R + Sync) -> Vec<R> {
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<R>>> = Mutex::new((0..items.len()).map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1).min(items.len().max(1)) {
            scope.spawn(|| {
                loop {
                    let index = next.fetch_add(1, Ordering::SeqCst);
                    let Some(item) = items.get(index) else { break };
                    let result = work(index, item);
                    results.lock().unwrap()[index] = Some(result);
                }
            });
        }
    });
    results.into_inner().unwrap().into_iter().map(|result| result.expect("every item is worked on")).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn results_keep_the_order_of_the_items() {
        let items: Vec<u64> = (0..40).rev().collect();
        for workers in [1, 3, 64] {
            let squares = map(&items, workers, |index, item| (index, item * item));
            assert!(squares.iter().enumerate().all(|(position, (index, square))| position == *index && *square == items[position] * items[position]));
        }
        assert!(map(&Vec::<u64>::new(), 4, |_, item| *item).is_empty());
    }
}
