// Shared test helpers

use std::fs;
use std::path::PathBuf;

/// Empty folder of its own for one test
pub fn fresh_folder(test: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("quevra_{test}_{}", std::process::id()));
    if folder.exists() {
        fs::remove_dir_all(&folder).unwrap();
    }
    fs::create_dir_all(&folder).unwrap();
    folder
}
