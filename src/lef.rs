// LEF writer

// Each port's pin is its labelled metal. Every other metal shape of the cell,
// including the rest of a port's own net, goes under OBS, so that no metal is
// left out of the abstract.

use crate::layout::rules::{METALS, Purpose};
use crate::place::{Direction, Placement};
use std::collections::BTreeMap;
use lef21::{
    LefDbuPerMicron, LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass,
    LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefUnits,
};

fn um(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn rect(r: &crate::layout::geom::Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))))
}

/// Abstract of the placed cell as a LEF block, with the metal of the cells placed in it
pub fn library(placement: &Placement, cells: &BTreeMap<String, Placement>) -> Result<LefLibrary, String> {
    if !placement.undrawn().is_empty() {
        return Err(format!("{}: parts are not drawn yet, so no LEF is written", placement.cell));
    }
    let outline = placement.boundary(cells)?;
    if outline.x0 != 0 || outline.y0 != 0 {
        return Err(format!("{}: the outline starts at ({}, {}) nm, not at the origin", placement.cell, outline.x0, outline.y0));
    }
    let shapes = placement.flat_shapes(cells)?;

    // collect pins in port order
    let mut pins = Vec::new();
    for port in &placement.ports {
        let mut layers: Vec<LefLayerGeometries> = Vec::new();
        for pin in placement.pins.iter().filter(|p| p.net == port.name) {
            let name = pin.layer.lef_name().expect("pins are on metal");
            layers.push(LefLayerGeometries {
                layer_name: name.to_string(),
                geometries: vec![rect(&pin.rect)],
                ..Default::default()
            });
        }
        let (direction, use_) = match port.direction {
            Direction::Input => (LefPinDirection::Input, LefPinUse::Analog),
            Direction::Output => (LefPinDirection::Output { tristate: false }, LefPinUse::Analog),
            Direction::Power => (LefPinDirection::Inout, LefPinUse::Power),
            Direction::Ground => (LefPinDirection::Inout, LefPinUse::Ground),
        };
        pins.push(LefPin {
            name: port.name.clone(),
            ports: vec![LefPort { class: None, layers }],
            direction: Some(direction),
            use_: Some(use_),
            ..Default::default()
        });
    }

    // cover every other metal shape as an obstruction
    let mut obs = Vec::new();
    for layer in METALS {
        let geometries: Vec<LefGeometry> = shapes
            .iter()
            .filter(|s| s.layer == layer && s.purpose == Purpose::Drawing)
            .filter(|s| !placement.pins.iter().any(|p| p.layer == layer && p.rect == s.rect))
            .map(|s| rect(&s.rect))
            .collect();
        if !geometries.is_empty() {
            obs.push(LefLayerGeometries {
                layer_name: layer.lef_name().unwrap().to_string(),
                geometries,
                ..Default::default()
            });
        }
    }

    let mut mac = LefMacro::new(&placement.cell);
    mac.class = Some(LefMacroClass::Block { tp: None });
    mac.foreign = Some(LefForeign { cell_name: placement.cell.clone(), pt: None, orient: Default::default() });
    mac.origin = Some(LefPoint::new(um(0), um(0)));
    mac.size = Some((um(outline.x1), um(outline.y1)));
    mac.pins = pins;
    mac.obs = obs;

    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.units = Some(LefUnits {
        database_microns: Some(LefDbuPerMicron::try_new(LefDecimal::new(1000, 0)).expect("1000 dbu per micron")),
        ..Default::default()
    });
    lib.macros.push(mac);
    Ok(lib)
}
