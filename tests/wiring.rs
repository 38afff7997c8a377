// Wiring estimate and extracted wiring

use quevra::size::wiring::{self, ExtractionRules, Grid};
use quevra::spec::Layout;
use std::path::{Path, PathBuf};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/wiring").join(name)
}

fn close(value: f64, expected: f64) -> bool {
    ((value - expected) / expected).abs() < 1e-6
}

/// Layout of specs/vm.toml
fn layout() -> Layout {
    Layout {
        tile_width_um: 8.0,
        tile_height_um: 12.5,
        line_layer: "Metal5".to_string(),
        line_width_um: 0.5,
        line_space_um: 4.0,
        stack_layer: "Metal2".to_string(),
        stack_width_um: 0.3,
        stack_space_um: 0.3,
        stub_um: 2.0,
    }
}

#[test]
fn small_rules_give_hand_values() {
    println!("wiring: read {}", case("small.tech").display());
    let rules = ExtractionRules::read(&case("small.tech")).unwrap();

    // check the nominal set, not the corner after it
    let metal5_af = 8.0 * 0.5 + 2.0 * 25.0 + 2.0 * 50.0 / (4.0 + 0.25);
    let metal2_af = 20.0 * 0.3 + 2.0 * 30.0 + 2.0 * 40.0 / (0.3 - 0.05);
    let metal5 = rules.per_um_af("Metal5", 0.5, 4.0).unwrap();
    let metal2 = rules.per_um_af("Metal2", 0.3, 0.3).unwrap();
    println!("wiring: Metal5 {metal5:.4} aF/um (hand {metal5_af:.4}), Metal2 {metal2:.4} aF/um (hand {metal2_af:.4})");
    assert!(close(metal5, metal5_af));
    assert!(close(metal2, metal2_af));

    // check every node of a 5 x 6 grid
    let wiring = wiring::estimate(&layout(), &Grid { active_rows: 5, active_columns: 6 }, &rules).unwrap();
    print!("{}", wiring.describe());
    let line_um = 5.0 * 7.0 * 8.0 + 6.0 * 12.5;
    assert!(close(wiring.phase.ff, (line_um * metal5_af + 15.0 * 2.0 * metal2_af) / 1000.0));
    assert!(close(wiring.output.ff, (line_um * metal5_af + 30.0 * 2.0 * metal2_af) / 1000.0));
    assert!(close(wiring.pair_drain.ff, 8.0 * metal2_af / 1000.0));
    assert!(close(wiring.tail.ff, 4.0 * metal2_af / 1000.0));
    assert!(wiring.output.source.contains("30 stubs") && wiring.output.source.contains("small.tech"));
}

#[test]
fn nominal_rules_read_after_a_corner_block() {
    let first = ExtractionRules::read(&case("small.tech")).unwrap().per_um_af("Metal5", 0.5, 4.0).unwrap();
    let later = ExtractionRules::read(&case("corner_first.tech")).unwrap().per_um_af("Metal5", 0.5, 4.0).unwrap();
    println!("wiring: Metal5 {first:.4} aF/um with the nominal block first, {later:.4} aF/um with the corner block first");
    assert!(close(later, first));
}

#[test]
fn rules_in_other_units_are_refused() {
    let error = ExtractionRules::read(&case("units_lambda.tech")).unwrap_err();
    println!("wiring: lambda units refused: {error}");
    assert!(error.contains("units_lambda.tech") && error.contains("units lambda"));
}

#[test]
fn grid_just_short_of_the_units_is_refused() {
    let rules = ExtractionRules::read(&case("small.tech")).unwrap();
    for (rows, columns, held) in [(5, 6, true), (1, 29, false), (1, 30, true)] {
        let result = wiring::estimate(&layout(), &Grid { active_rows: rows, active_columns: columns }, &rules);
        println!("wiring: grid {rows} x {columns}: {:?}", result.as_ref().err());
        assert_eq!(result.is_ok(), held);
    }
}

#[test]
fn space_inside_the_sidewall_offset_is_refused() {
    let rules = ExtractionRules::read(&case("small.tech")).unwrap();
    for (space, held) in [(0.06, true), (0.05, false)] {
        let result = rules.per_um_af("Metal2", 0.3, space);
        println!("wiring: Metal2 at {space} um space, offset -0.05 um: {result:?}");
        assert_eq!(result.is_ok(), held);
    }
}

#[test]
fn layer_missing_from_rules_is_refused() {
    let rules = ExtractionRules::read(&case("small.tech")).unwrap();
    let error = rules.per_um_af("Metal3", 0.5, 1.0).unwrap_err();
    println!("wiring: Metal3 refused: {error}");
    assert!(error.contains("Metal3") && error.contains("small.tech"));

    let mut bad = layout();
    bad.line_layer = "Metal3".to_string();
    let error = wiring::estimate(&bad, &Grid { active_rows: 4, active_columns: 8 }, &rules).unwrap_err();
    println!("wiring: line layer Metal3 refused: {error}");
    assert!(error.contains("layout.line_layer") && error.contains("Metal3"));
}

#[test]
fn unknown_layer_is_refused() {
    let rules = ExtractionRules::read(&case("small.tech")).unwrap();
    let mut bad = layout();
    bad.line_layer = "Metal6".to_string();
    let error = wiring::estimate(&bad, &Grid { active_rows: 4, active_columns: 8 }, &rules).unwrap_err();
    println!("wiring: line layer Metal6 refused: {error}");
    assert!(error.contains("layout.line_layer") && error.contains("Metal6"));
}

#[test]
fn garbled_rules_are_refused() {
    let error = ExtractionRules::read(&case("garbled.tech")).unwrap_err();
    println!("wiring: garbled rules refused: {error}");
    assert!(error.contains("garbled.tech:12") && error.contains("7.1x3"));
}

#[test]
fn missing_rules_are_refused() {
    let error = ExtractionRules::read(&case("absent.tech")).unwrap_err();
    println!("wiring: missing rules refused: {error}");
    assert!(error.contains("absent.tech"));
}

#[test]
fn extracted_file_is_read() {
    let path = case("extracted.toml");
    println!("wiring: read {}", path.display());
    let wiring = wiring::read_extracted(&path).unwrap();
    print!("{}", wiring.describe());
    assert_eq!(wiring.pair_drain.ff, 4.1);
    assert_eq!(wiring.tail.ff, 2.0);
    assert_eq!(wiring.output.ff, 35.2);
    assert_eq!(wiring.phase.ff, 28.0);
    assert_eq!(wiring.phase.source, format!("extracted: signoff extract of vm_array ({})", path.display()));
}

#[test]
fn bad_extracted_files_are_refused() {
    for (name, key) in [
        ("extracted_no_output.toml", "output_ff"),
        ("extracted_garbled.toml", "phase_ff"),
        ("extracted_negative.toml", "tail_ff"),
        ("extracted_unknown_key.toml", "switch_ff"),
        ("absent.toml", "absent.toml"),
    ] {
        let error = wiring::read_extracted(&case(name)).unwrap_err();
        println!("wiring: {name} refused: {error}");
        assert!(error.contains(name) && error.contains(key));
    }
}
