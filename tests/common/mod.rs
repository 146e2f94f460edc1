use kunquadsizer::sizer::error::SizerError;
use kunquadsizer::sizer::table::Curve;

/// Every device at 0.8 V of Vgs and gm/Id 10, whatever its bias
pub fn flat_curve() -> Result<Curve, SizerError> {
    let flat = |value: f64| vec![value; 3];
    Curve::new(
        "flat",
        vec![0.1, 1.0, 100.0],
        [
            flat(10.0),
            flat(20.0),
            flat(0.8),
            flat(0.1),
            flat(0.7),
            flat(0.25),
        ],
    )
    .map_err(SizerError::model)
}
