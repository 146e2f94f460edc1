use std::fmt;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, PartialEq)]
pub enum SizerError {
    /// a file that cannot be read, parsed or used
    Input {
        file: PathBuf,
        key: String,
        message: String,
    },
    /// a row or margin that no size meets
    Row {
        row: String,
        what: String,
        best: f64,
        unit: String,
        needs: String,
    },
    /// a device-table lookup or an operating point that cannot be found
    Model { message: String },
}

impl SizerError {
    pub fn input(file: &Path, key: &str, message: impl Into<String>) -> Self {
        SizerError::Input {
            file: file.to_path_buf(),
            key: key.to_string(),
            message: message.into(),
        }
    }

    pub fn row(
        row: &str,
        what: impl Into<String>,
        best: f64,
        unit: &str,
        needs: impl Into<String>,
    ) -> Self {
        SizerError::Row {
            row: row.to_string(),
            what: what.into(),
            best,
            unit: unit.to_string(),
            needs: needs.into(),
        }
    }

    pub fn model(message: impl Into<String>) -> Self {
        SizerError::Model {
            message: message.into(),
        }
    }
}

impl fmt::Display for SizerError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            SizerError::Input { file, key, message } if key.is_empty() => {
                write!(f, "{}: {message}", file.display())
            }
            SizerError::Input { file, key, message } => {
                write!(f, "{}: {key}: {message}", file.display())
            }
            SizerError::Row {
                row,
                what,
                best,
                unit,
                needs,
            } => {
                write!(
                    f,
                    "{row}: {what} (best {} {unit}, needs {needs})",
                    figure(*best)
                )
            }
            SizerError::Model { message } => write!(f, "{message}"),
        }
    }
}

impl std::error::Error for SizerError {}

/// Four significant figures, without trailing zeros
pub fn figure(value: f64) -> String {
    if !value.is_finite() {
        return format!("{value}");
    }
    if value == 0.0 {
        return "0".into();
    }
    let decimals = (3 - value.abs().log10().floor() as i32).max(0) as usize;
    let text = format!("{value:.decimals$}");
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text
    }
}
