use std::path::{Path, PathBuf};

#[derive(Debug, thiserror::Error)]
pub enum Error {
    #[error("unknown kit '{0}': bohtap draws for ihp-sg13g2 only")]
    UnknownKit(String),

    #[error("{cell}: {reason}")]
    Size { cell: String, reason: String },

    #[error("unknown cell '{0}'")]
    UnknownCell(String),

    #[error("{path}: {source}")]
    Io {
        path: PathBuf,
        source: std::io::Error,
    },

    #[error("{path}:{line}: {reason}")]
    Input {
        path: PathBuf,
        line: usize,
        reason: String,
    },

    #[error("model: {0}")]
    Model(String),

    #[error("{path}: {reason}")]
    Gds { path: PathBuf, reason: String },
}

/// An input file refused at `line`, or as a whole at line 0.
pub(crate) fn input(path: &Path, line: usize, reason: impl Into<String>) -> Error {
    Error::Input {
        path: path.to_path_buf(),
        line,
        reason: reason.into(),
    }
}
