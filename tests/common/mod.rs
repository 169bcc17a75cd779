// ------------------------------------------------------------------
// mod.rs    Helpers shared by the integration tests
// ------------------------------------------------------------------

#![allow(dead_code)]

use std::fs::File;
use std::path::{Path, PathBuf};
use std::process::{Command, Output, Stdio};
use std::time::{Duration, Instant};

/// A tool that runs longer than this is killed and fails the test.
pub const TIMEOUT: Duration = Duration::from_secs(300);

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// The process kit's root. A missing one fails the test.
pub fn pdk_root() -> PathBuf {
    required("PDK_ROOT", "")
}

/// A fresh scratch folder under build/runs/GROUP.
pub fn run_dir(group: &str, name: &str) -> PathBuf {
    let dir = root().join("build/runs").join(group).join(name);
    if dir.exists() {
        std::fs::remove_dir_all(&dir).unwrap();
    }
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// An environment variable naming a file that exists. A missing one fails the test.
pub fn required(variable: &str, below: &str) -> PathBuf {
    let value = std::env::var(variable).unwrap_or_else(|_| panic!("${} is not set, and this test needs it", variable));
    let path = if below.is_empty() { PathBuf::from(&value) } else { Path::new(&value).join(below) };
    assert!(path.exists(), "${} = {}, but {} does not exist", variable, value, path.display());
    path
}

/// Runs a command with its output in files of the run folder, killing it after the
/// timeout. A tool that cannot start fails the test.
pub fn run(mut command: Command, dir: &Path, tag: &str) -> (Output, String) {
    let out_path = dir.join(format!("{}.out", tag));
    let err_path = dir.join(format!("{}.err", tag));
    command
        .current_dir(dir)
        .stdin(Stdio::null())
        .stdout(File::create(&out_path).unwrap())
        .stderr(File::create(&err_path).unwrap());
    let program = command.get_program().to_string_lossy().to_string();
    let mut child = command
        .spawn()
        .unwrap_or_else(|err| panic!("cannot start {}, which this test needs on PATH: {}", program, err));
    let start = Instant::now();
    let status = loop {
        if let Some(status) = child.try_wait().unwrap() {
            break status;
        }
        if start.elapsed() > TIMEOUT {
            child.kill().ok();
            child.wait().ok();
            panic!("{} ran longer than {} s, see {}", program, TIMEOUT.as_secs(), out_path.display());
        }
        std::thread::sleep(Duration::from_millis(100));
    };
    let stdout = std::fs::read(&out_path).unwrap();
    let stderr = std::fs::read(&err_path).unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&stdout), String::from_utf8_lossy(&stderr));
    (Output { status, stdout, stderr }, text)
}
