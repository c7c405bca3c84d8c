//! Scratch folders

use std::ops::Deref;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

static MADE: AtomicUsize = AtomicUsize::new(0);

/// An empty folder of its own under the system's temporary folder, removed with everything in it
/// when dropped. Its name carries the process id and a count, so that two test runs at once, or
/// two tests of one run, never share it.
pub struct Scratch {
    path: PathBuf,
}

impl Scratch {
    pub fn new(name: &str) -> std::io::Result<Scratch> {
        let count = MADE.fetch_add(1, Ordering::Relaxed);
        let path = std::env::temp_dir().join(format!("zephrc-{name}-{}-{count}", std::process::id()));
        let _ = std::fs::remove_dir_all(&path);
        std::fs::create_dir_all(&path)?;
        Ok(Scratch { path })
    }

    pub fn path(&self) -> &Path {
        &self.path
    }
}

impl Deref for Scratch {
    type Target = Path;

    fn deref(&self) -> &Path {
        &self.path
    }
}

impl AsRef<Path> for Scratch {
    fn as_ref(&self) -> &Path {
        &self.path
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.path);
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn folders_are_apart_and_removed() {
        let first = Scratch::new("scratch").unwrap();
        let second = Scratch::new("scratch").unwrap();
        println!("scratch folders {} and {}", first.display(), second.display());
        assert_ne!(first.path(), second.path());
        assert!(first.is_dir() && second.is_dir());
        std::fs::create_dir_all(first.join("deep/er")).unwrap();
        std::fs::write(first.join("deep/er/file.txt"), "text").unwrap();
        let path = first.to_path_buf();
        drop(first);
        assert!(!path.exists());
        assert!(second.is_dir());

        // a panicking test still removes its folder as it unwinds
        let kept = std::panic::catch_unwind(|| {
            let folder = Scratch::new("scratch").unwrap();
            let path = folder.to_path_buf();
            std::panic::panic_any(path);
        })
        .unwrap_err();
        let path = kept.downcast::<PathBuf>().unwrap();
        println!("after a panic: {} exists: {}", path.display(), path.exists());
        assert!(!path.exists());
    }
}
