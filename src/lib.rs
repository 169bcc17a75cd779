// ------------------------------------------------------------------
// lib.rs    adslice crate root
// ------------------------------------------------------------------

pub mod cells;
pub mod characterise;
pub mod devices;
pub mod geometry;
pub mod rules;
pub mod writers;

/// Errors of every generator and writer, with a message that names the input.
#[derive(Debug)]
pub struct Error(pub String);

impl std::fmt::Display for Error {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for Error {}

impl From<std::io::Error> for Error {
    fn from(err: std::io::Error) -> Self {
        Error(err.to_string())
    }
}

pub type Result<T> = std::result::Result<T, Error>;

/// Shorthand for an error with a formatted message.
#[macro_export]
macro_rules! fail {
    ($($arg:tt)*) => { return Err($crate::Error(format!($($arg)*))) };
}
