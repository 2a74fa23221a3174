// ----------------------------------------------------------------------------
// pool.rs          work items spread over a few threads
// ----------------------------------------------------------------------------

use std::sync::atomic::{AtomicUsize, Ordering};
use std::thread;

// Items are handed out one at a time and the results put back in item order,
// so what follows sees the order of a serial run.
pub fn spread<T: Sync, R: Send>(items: &[T], workers: usize, work: impl Fn(&T) -> R + Sync) -> Vec<R> {
    let workers = workers.min(items.len()).max(1);
    let next = AtomicUsize::new(0);
    let mut slots: Vec<Option<R>> = items.iter().map(|_| None).collect();
    thread::scope(|scope| {
        let handles: Vec<_> = (0..workers)
            .map(|_| {
                scope.spawn(|| {
                    let mut done = Vec::new();
                    loop {
                        let index = next.fetch_add(1, Ordering::Relaxed);
                        if index >= items.len() {
                            break done;
                        }
                        done.push((index, work(&items[index])));
                    }
                })
            })
            .collect();
        for handle in handles {
            let done = handle.join().unwrap_or_else(|panic| std::panic::resume_unwind(panic));
            for (index, result) in done {
                slots[index] = Some(result);
            }
        }
    });
    slots.into_iter().map(|slot| slot.expect("every item is worked")).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn results_come_back_in_item_order() {
        let items: Vec<u64> = (0..50).collect();
        for workers in [1, 3, 8, 100] {
            let out = spread(&items, workers, |x| {
                std::thread::sleep(std::time::Duration::from_micros(50 * (50 - x)));
                x * x
            });
            assert_eq!(out, items.iter().map(|x| x * x).collect::<Vec<_>>());
        }
        assert!(spread(&Vec::<u64>::new(), 4, |x| *x).is_empty());
    }
}
