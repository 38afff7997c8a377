// Phase shifter state table

use serde::{Deserialize, Serialize};
use std::f64::consts::SQRT_2;

/// Number of phase states
pub const STATES: usize = 64;

/// Phase step between neighbouring states
pub const STEP_DEG: f64 = 5.625;

/// Largest magnitude of either array (units 1, 2, 4 and 8)
pub const FULL_SCALE: u8 = 15;

/// A point of the I/Q plane, in unit-cell currents
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Complex {
    pub re: f64,
    pub im: f64,
}

impl Complex {
    pub fn polar(radius: f64, angle_deg: f64) -> Complex {
        let (sin, cos) = angle_deg.to_radians().sin_cos();
        Complex { re: radius * cos, im: radius * sin }
    }

    pub fn abs(self) -> f64 {
        self.re.hypot(self.im)
    }

    /// Argument in degrees, in (-180, 180]
    pub fn arg_deg(self) -> f64 {
        self.im.atan2(self.re).to_degrees()
    }
}

/// One control word: sign bit and binary magnitude of each array
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Code {
    pub si: u8,
    pub sq: u8,
    pub i: u8,
    pub q: u8,
}

impl Code {
    /// Ideal sum of the I and Q vectors
    pub fn vector(&self) -> Complex {
        let signed = |sign: u8, magnitude: u8| if sign == 0 { f64::from(magnitude) } else { -f64::from(magnitude) };
        Complex { re: signed(self.si, self.i), im: signed(self.sq, self.q) }
    }
}

/// One row of the table: state k at theta_deg and its code
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct State {
    pub k: u8,
    pub theta_deg: f64,
    pub si: u8,
    pub sq: u8,
    pub i: u8,
    pub q: u8,
}

impl State {
    pub fn code(&self) -> Code {
        Code { si: self.si, sq: self.sq, i: self.i, q: self.q }
    }
}

/// The 64 codes at one radius, with the ideal RMS errors of the table
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StateTable {
    pub radius: f64,
    pub phase_rms_deg: f64,
    pub gain_rms_db: f64,
    pub states: Vec<State>,
}

impl StateTable {
    /// Sum of each RMS error over its limit, squared
    pub fn cost(&self, phase_limit_deg: f64, gain_limit_db: f64) -> f64 {
        (self.phase_rms_deg / phase_limit_deg).powi(2) + (self.gain_rms_db / gain_limit_db).powi(2)
    }
}

/// Sign bit and magnitude nearest to one component, a half-way value taking the smaller magnitude
fn nearest_level(component: f64) -> (u8, u8) {
    let magnitude = (component.abs() - 0.5).ceil().clamp(0.0, f64::from(FULL_SCALE)) as u8;
    let sign = u8::from(component < 0.0 && magnitude > 0);
    (sign, magnitude)
}

/// Code nearest to the target; a component half-way between two magnitudes takes the smaller one, and a zero magnitude takes sign bit 0
pub fn nearest_code(target: Complex) -> Code {
    // Round each axis on its own, because the codes form a square grid, so the nearest
    // point in the plane is the nearest level in I paired with the nearest level in Q.
    let (si, i) = nearest_level(target.re);
    let (sq, q) = nearest_level(target.im);
    Code { si, sq, i, q }
}

/// Angle wrapped into [-180, 180)
fn wrap_deg(angle_deg: f64) -> f64 {
    (angle_deg + 180.0).rem_euclid(360.0) - 180.0
}

/// Argument of the sum of unit phasors at the given angles
fn circular_mean_deg(angles_deg: &[f64]) -> f64 {
    let (sin, cos) = angles_deg.iter().fold((0.0, 0.0), |(sin, cos), angle| {
        let (s, c) = angle.to_radians().sin_cos();
        (sin + s, cos + c)
    });
    sin.atan2(cos).to_degrees()
}

fn rms(values: &[f64]) -> f64 {
    (values.iter().map(|v| v * v).sum::<f64>() / values.len() as f64).sqrt()
}

/// Phase errors in degrees and gain errors in dB of every state
fn errors(states: &[State]) -> (Vec<f64>, Vec<f64>) {
    let vectors: Vec<Complex> = states.iter().map(|s| s.code().vector()).collect();

    // centre phase on the circular mean
    let offsets: Vec<f64> = vectors.iter().zip(states).map(|(v, s)| wrap_deg(v.arg_deg() - s.theta_deg)).collect();
    let centre = circular_mean_deg(&offsets);
    let phase = offsets.iter().map(|d| wrap_deg(d - centre)).collect();

    // centre gain on the mean in dB
    let gains: Vec<f64> = vectors.iter().map(|v| 20.0 * v.abs().log10()).collect();
    let mean = gains.iter().sum::<f64>() / gains.len() as f64;
    let gain = gains.iter().map(|g| g - mean).collect();

    (phase, gain)
}

/// Nearest code to radius e^(j theta_k) for every state, with the table's ideal errors
pub fn table(radius: f64) -> StateTable {
    let states: Vec<State> = (0..STATES)
        .map(|k| {
            let theta_deg = k as f64 * STEP_DEG;
            let code = nearest_code(Complex::polar(radius, theta_deg));
            State { k: k as u8, theta_deg, si: code.si, sq: code.sq, i: code.i, q: code.q }
        })
        .collect();

    // A state on the zero code has neither phase nor gain in dB, so such a radius is refused.
    assert!(states.iter().all(|s| s.i > 0 || s.q > 0), "radius {radius} puts a state on the zero code");

    let (phase, gain) = errors(&states);
    StateTable { radius, phase_rms_deg: rms(&phase), gain_rms_db: rms(&gain), states }
}

/// Table of least cost over radii from 4 to 15 sqrt(2) in steps of 0.001, keeping the first minimum
pub fn best_table(phase_limit_deg: f64, gain_limit_db: f64) -> StateTable {
    // step in thousandths so every radius is the nearest double to its decimal
    let last = (1000.0 * f64::from(FULL_SCALE) * SQRT_2).floor() as u32;
    (4000..=last)
        .map(|thousandths| table(f64::from(thousandths) / 1000.0))
        .min_by(|a, b| a.cost(phase_limit_deg, gain_limit_db).total_cmp(&b.cost(phase_limit_deg, gain_limit_db)))
        .expect("the radius grid is not empty")
}

/// The table as an ngspice script that defines one vector per column, for the benches
///
/// ngspice runs a sourced file as a script only when its first line is `*ng_script`,
/// so that line comes ahead of the generated-file notice.
pub fn ngspice_script(table: &StateTable) -> String {
    let column = |name: &str, value: &dyn Fn(&State) -> String| {
        let values: Vec<String> = table.states.iter().map(value).collect();
        format!("compose st_{name} values {}\n", values.join(" "))
    };
    let mut script = String::from("*ng_script\n* Generated by quevra size vm from the sizing's state table; do not edit.\n.control\n");
    script += &column("k", &|s| s.k.to_string());
    script += &column("si", &|s| s.si.to_string());
    script += &column("sq", &|s| s.sq.to_string());
    script += &column("i", &|s| s.i.to_string());
    script += &column("q", &|s| s.q.to_string());
    script += ".endc\n";
    script
}

#[cfg(test)]
mod tests {
    use super::*;

    // Limits of the specification
    const PHASE_LIMIT_DEG: f64 = 3.0;
    const GAIN_LIMIT_DB: f64 = 0.8;

    fn code(si: u8, sq: u8, i: u8, q: u8) -> Code {
        Code { si, sq, i, q }
    }

    #[test]
    fn script_lists_every_state_in_order() {
        let table = table(14.174);
        let script = ngspice_script(&table);
        let mut lines = script.lines();
        assert_eq!(lines.next(), Some("*ng_script"));
        let column = |name: &str| -> Vec<String> {
            let prefix = format!("compose st_{name} values ");
            let line = script.lines().find(|l| l.starts_with(&prefix)).expect("column missing");
            line[prefix.len()..].split(' ').map(str::to_string).collect()
        };
        let k = column("k");
        assert_eq!(k.len(), STATES);
        assert_eq!(k[63], "63");
        let i = column("i");
        let q = column("q");
        let sq = column("sq");
        assert_eq!(i[16], table.states[16].i.to_string());
        assert_eq!(q[16], table.states[16].q.to_string());
        assert_eq!(sq[40], table.states[40].sq.to_string());
        assert!(script.ends_with(".endc\n"));
    }

    #[test]
    fn fixed_radius_matches_hand_calculation() {
        let table = table(12.0);

        // state 0: 12 e^(j0) = 12 + j0, so (0, 0, 12, 0)
        // state 8: 12 e^(j45) = 8.485 + j8.485, so (0, 0, 8, 8)
        // state 37: theta = 37 * 5.625 = 208.125 deg
        //   12 cos(208.125) = -12 cos(28.125) = -12 * 0.88192 = -10.583, so I = -11
        //   12 sin(208.125) = -12 sin(28.125) = -12 * 0.47140 = -5.657, so Q = -6
        //   code (1, 1, 11, 6)
        for (k, expected) in [(0, code(0, 0, 12, 0)), (8, code(0, 0, 8, 8)), (37, code(1, 1, 11, 6))] {
            let state = &table.states[k];
            println!("state {k} at {} deg: table {:?}, hand {expected:?}", state.theta_deg, state.code());
            assert_eq!(state.k as usize, k);
            assert_eq!(state.code(), expected);
        }
    }

    #[test]
    fn rms_errors_match_independent_computation() {
        for radius in [6.5, 12.0, 14.174, 20.0] {
            let table = table(radius);

            // recompute phase from atan2 of summed sines and cosines
            let points: Vec<(f64, f64, f64)> = table
                .states
                .iter()
                .map(|s| {
                    let x = if s.si == 0 { s.i as f64 } else { -(s.i as f64) };
                    let y = if s.sq == 0 { s.q as f64 } else { -(s.q as f64) };
                    (x, y, s.theta_deg)
                })
                .collect();
            let differences: Vec<f64> = points.iter().map(|(x, y, theta)| y.atan2(*x) - theta.to_radians()).collect();
            let sum_sin: f64 = differences.iter().map(|d| d.sin()).sum();
            let sum_cos: f64 = differences.iter().map(|d| d.cos()).sum();
            let centre = sum_sin.atan2(sum_cos);
            let phase_square: f64 = differences
                .iter()
                .map(|d| {
                    let error = (d - centre).sin().atan2((d - centre).cos()).to_degrees();
                    error * error
                })
                .sum();
            let phase_rms = (phase_square / 64.0).sqrt();

            // recompute gain from the magnitudes
            let gains: Vec<f64> = points.iter().map(|(x, y, _)| 10.0 * (x * x + y * y).log10()).collect();
            let mean = gains.iter().sum::<f64>() / 64.0;
            let gain_rms = (gains.iter().map(|g| (g - mean).powi(2)).sum::<f64>() / 64.0).sqrt();

            println!(
                "radius {radius}: phase {:.6} deg vs {phase_rms:.6}, gain {:.6} dB vs {gain_rms:.6}",
                table.phase_rms_deg, table.gain_rms_db
            );
            assert!((table.phase_rms_deg - phase_rms).abs() < 1e-9);
            assert!((table.gain_rms_db - gain_rms).abs() < 1e-9);
        }
    }

    #[test]
    fn circular_mean_crosses_the_wrap() {
        // offsets from 180 are -1, +1, -3 and +2, so the mean is 179.75
        let angles = [179.0, -179.0, 177.0, -178.0];
        let mean = circular_mean_deg(&angles);
        let arithmetic = angles.iter().sum::<f64>() / angles.len() as f64;
        println!("circular mean {mean:.4} deg, arithmetic mean {arithmetic:.4} deg");
        assert!(wrap_deg(mean - 179.75).abs() < 0.01);
    }

    #[test]
    fn ties_take_the_smaller_magnitude() {
        for (target, expected) in [
            (Complex { re: 7.5, im: 0.0 }, code(0, 0, 7, 0)),
            (Complex { re: -7.5, im: 0.0 }, code(1, 0, 7, 0)),
            (Complex { re: 0.0, im: 7.5 }, code(0, 0, 0, 7)),
            (Complex { re: 0.0, im: -7.5 }, code(0, 1, 0, 7)),
            (Complex { re: -0.5, im: 0.5 }, code(0, 0, 0, 0)),
            (Complex { re: 0.0, im: 0.0 }, code(0, 0, 0, 0)),
            (Complex { re: -0.0, im: -0.0 }, code(0, 0, 0, 0)),
        ] {
            let found = nearest_code(target);
            println!("target {target:?}: {found:?}, expected {expected:?}");
            assert_eq!(found, expected);
        }
    }

    #[test]
    fn best_table_meets_review_check() {
        let best = best_table(PHASE_LIMIT_DEG, GAIN_LIMIT_DB);
        println!(
            "best radius {} : phase {:.4} deg RMS (check 0.76 to 0.88), gain {:.4} dB RMS (check 0.16 to 0.23)",
            best.radius, best.phase_rms_deg, best.gain_rms_db
        );
        assert!((0.76..=0.88).contains(&best.phase_rms_deg));
        assert!((0.16..=0.23).contains(&best.gain_rms_db));
    }

    #[test]
    fn swapped_weights_move_the_radius() {
        let phase_weighted = best_table(GAIN_LIMIT_DB, PHASE_LIMIT_DEG);
        let gain_weighted = best_table(PHASE_LIMIT_DEG, GAIN_LIMIT_DB);
        for (name, table) in [("phase weighted", &phase_weighted), ("gain weighted", &gain_weighted)] {
            println!("{name}: radius {}, phase {:.4} deg, gain {:.4} dB", table.radius, table.phase_rms_deg, table.gain_rms_db);
        }
        assert_ne!(phase_weighted.radius, gain_weighted.radius);

        // check each choice wins its own cost and its own error
        assert!(phase_weighted.cost(GAIN_LIMIT_DB, PHASE_LIMIT_DEG) < gain_weighted.cost(GAIN_LIMIT_DB, PHASE_LIMIT_DEG));
        assert!(gain_weighted.cost(PHASE_LIMIT_DEG, GAIN_LIMIT_DB) < phase_weighted.cost(PHASE_LIMIT_DEG, GAIN_LIMIT_DB));
        assert!(phase_weighted.phase_rms_deg < gain_weighted.phase_rms_deg);
        assert!(gain_weighted.gain_rms_db < phase_weighted.gain_rms_db);
    }

    #[test]
    fn table_survives_toml() {
        let table = table(12.0);
        let text = toml::to_string(&table).unwrap();
        println!("toml head:\n{}", text.lines().take(12).collect::<Vec<_>>().join("\n"));
        let read: StateTable = toml::from_str(&text).unwrap();
        assert_eq!(read, table);
    }
}
