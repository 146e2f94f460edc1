//! Sizes the block from its design file, the locked limits and the device table.

pub mod bias;
pub mod design;
pub mod drawn;
pub mod error;
pub mod formulas;
pub mod inputs;
pub mod node;
pub mod predict;
pub mod report;
pub mod table;

use std::path::{Path, PathBuf};

use serde_json::json;

pub use error::SizerError;
use inputs::{Design, Limits};
use predict::Prediction;
use table::DeviceTable;

use crate::{layout, sizing};

pub struct Outcome {
    pub path: PathBuf,
    pub summary: String,
    /// rows missed only by an estimate, which the drawn layout decides
    pub warnings: Vec<String>,
}

/// Writes out/<design name>.json, or nothing when a row cannot be met
pub fn run(design_path: &Path, out: &Path) -> Result<Outcome, SizerError> {
    let block = design_path
        .file_stem()
        .and_then(|stem| stem.to_str())
        .ok_or_else(|| SizerError::input(design_path, "", "the design file has no name"))?
        .to_string();
    let target = out.join(format!("{block}.json"));

    // A stale sizing file would outlive a failed run, so it goes first.
    if target.exists() {
        std::fs::remove_file(&target).map_err(|error| {
            SizerError::input(
                &target,
                "",
                format!("cannot remove the old sizing ({error})"),
            )
        })?;
    }

    let design = Design::read(design_path)?;
    let limits = Limits::read(&design.limits, &design.project_corners)?;
    let table = DeviceTable::read(&design.devices)?;
    if table.nfet_01v8.model != crate::process::sky130::NFET {
        return Err(SizerError::input(
            &design.devices,
            "nfet_01v8.model",
            format!("{} is not the model the tiler draws", table.nfet_01v8.model),
        ));
    }

    // SIZES AND THE SCHEMATIC'S BIAS
    let sized = design::size(&design, &table, limits.tt(), &design.devices)?;
    let schematic = limits
        .corners
        .iter()
        .map(|corner| predict::corner(&design, &table, &sized, corner, None))
        .collect::<Result<Vec<Prediction>, _>>()?;
    let hottest_tail_ma = schematic
        .iter()
        .map(|prediction| prediction.point_with_coefficient.tail_a * 1e3)
        .fold(f64::MIN, f64::max);

    // ARRAYS, READ BACK AS THE NETLISTER AND THE TILER READ THEM
    let arrays = report::arrays(&sized, hottest_tail_ma);
    let arrays_text = serde_json::to_string(
        &json!({"kit": crate::process::sky130::KIT, "block": block, "arrays": arrays}),
    )
    .unwrap();
    let parsed = sizing::parse(&target, &arrays_text)
        .map_err(|error| SizerError::model(format!("the sized arrays are refused: {error}")))?;
    let mut array_area_um2 = 0.0;
    let mut parasitics = Vec::new();
    for array in &parsed.arrays {
        let failed = |message: String| SizerError::model(format!("{}: {message}", array.name));
        let cell = layout::array_cell(array).map_err(failed)?;
        let bounds = cell
            .bounds()
            .ok_or_else(|| SizerError::model(format!("{} draws nothing", array.name)))?;
        array_area_um2 += bounds.width() as f64 * bounds.height() as f64 * 1e-6;
        parasitics.push(layout::parasitics::array(array, &table.wiring).map_err(failed)?);
    }
    let drawn = drawn::gather(&parsed.arrays, &parasitics)?;

    // PREDICTIONS WITH THE DRAWN ARRAYS
    let predictions = limits
        .corners
        .iter()
        .map(|corner| predict::corner(&design, &table, &sized, corner, Some(&drawn)))
        .collect::<Result<Vec<Prediction>, _>>()?;
    let tt = predictions.iter().find(|p| p.corner.name == "tt").unwrap();
    let least = report::least_headroom(&predictions).unwrap();
    let hottest = predictions
        .iter()
        .max_by(|a, b| {
            a.point_with_coefficient
                .tail_a
                .partial_cmp(&b.point_with_coefficient.tail_a)
                .unwrap()
        })
        .unwrap();
    let offset = report::Offset::new(&sized);
    let block_area = report::block_area(&sized);
    let device_area_um2 = array_area_um2 + block_area.footprint_um2();
    let area_um2 = device_area_um2 * (1.0 + design.area.routing_fraction);

    let (rows, warnings) = report::rows(&report::RowInputs {
        design: &design,
        limits: &limits,
        predictions: &predictions,
        tt,
        offset: &offset,
        area_um2,
    })?;

    // SIZING FILE
    let quad_alone = [sized.quad.fingers / 2, sized.quad.fingers, 2 * sized.quad.fingers]
        .into_iter()
        .map(|fingers| predict::quad_alone(&table, &sized, tt, fingers))
        .collect::<Result<Vec<_>, _>>()?;
    let mut predictions_json = report::predictions(tt, &sized, &offset, least, &quad_alone);
    predictions_json["area"] = json!({
        "arrays_um2": report::round(array_area_um2),
        "capacitors_um2": report::round(block_area.capacitors_um2),
        "under_capacitors_um2": report::round(block_area.covered_um2),
        "devices_um2": report::round(device_area_um2),
        "routing_fraction": design.area.routing_fraction,
        "total_um2": report::round(area_um2),
    });
    predictions_json["drawn"] = report::drawn(&drawn);
    predictions_json["dc_state_corner"] = json!(report::corner_label(hottest, true));
    let document = json!({
        "kit": crate::process::sky130::KIT,
        "block": block,
        "generator": format!("kunquadsizer size {}", design_path.display()),
        "inputs": {
            "design": design_path,
            "limits": design.limits,
            "devices": design.devices,
            "project_corners": design.project_corners,
        },
        "arrays": arrays,
        "devices": report::devices(&sized, &table),
        "passives": report::passives(&sized, &table, &design, tt),
        "bias": report::bias(tt, &sized),
        "corners": report::corners(&predictions),
        "predictions": predictions_json,
        "rows": report::rows_json(&rows),
        "targets": report::targets(&design, &limits),
    });

    std::fs::create_dir_all(out).map_err(|error| {
        SizerError::input(out, "", format!("cannot create the folder ({error})"))
    })?;
    let partial = out.join(format!(".{block}.json.partial"));
    let text = serde_json::to_string_pretty(&document).unwrap() + "\n";
    std::fs::write(&partial, text)
        .map_err(|error| SizerError::input(&partial, "", format!("cannot write ({error})")))?;
    std::fs::rename(&partial, &target)
        .map_err(|error| SizerError::input(&target, "", format!("cannot write ({error})")))?;

    Ok(Outcome {
        path: target,
        summary: report::summary(&rows, &predictions, &offset),
        warnings,
    })
}
