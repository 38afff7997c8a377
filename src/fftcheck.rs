// Single-tone FFT check

use crate::opcheck::read_printed;
use crate::size::ppf::C64;
use crate::spice;
use std::f64::consts::PI;
use std::path::Path;

/// Largest gain difference that the check accepts, dB
pub const GAIN_LIMIT_DB: f64 = 0.1;

/// Largest phase difference that the check accepts, degrees
pub const PHASE_LIMIT_DEG: f64 = 1.0;

/// Differential source resistance, ohm
pub const SOURCE_OHM: f64 = 100.0;

/// Log of each run, holding the .ac figures
pub const LOG: &str = "ngspice.log";

/// Raw file of each run, holding the .tran record
pub const RAW: &str = "tone.raw";

/// The .tran of one code, counted in carrier periods and steps
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Tran {
    /// Tone power available from the differential source, dBm
    pub tone_dbm: f64,
    /// Periods run before the record starts
    pub settle_periods: u32,
    /// Periods in the record
    pub record_periods: u32,
    /// Largest step, and the record's grid, as steps per period
    pub steps_per_period: u32,
}

/// Tone, settling and step of the check
///
/// Settling 8 or 72 periods instead of 24 moved the result at tt by less than
/// 0.0002 dB and 0.0001 degrees, so 8 periods are enough.
pub const TRAN: Tran = Tran { tone_dbm: -40.0, settle_periods: 8, record_periods: 8, steps_per_period: 64 };

impl Tran {
    /// Peak amplitude of each of the two antiphase sources, V
    ///
    /// The open-circuit source is 2a peak across 100 ohm, so it makes a^2 / 200 W
    /// available.
    pub fn amplitude_v(&self) -> f64 {
        let watts = 1e-3 * 10f64.powf(self.tone_dbm / 10.0);
        (2.0 * SOURCE_OHM * watts).sqrt()
    }

    /// Samples in the record
    pub fn samples(&self) -> usize {
        (self.record_periods * self.steps_per_period) as usize
    }
}

/// Angle wrapped into [-180, 180)
pub fn wrap_deg(angle_deg: f64) -> f64 {
    (angle_deg + 180.0).rem_euclid(360.0) - 180.0
}

/// Gain and phase of one code by .ac and by the .tran tone
#[derive(Clone, Debug, PartialEq)]
pub struct Pair {
    pub corner: String,
    pub code: String,
    pub ac_gain_db: f64,
    pub ac_phase_deg: f64,
    pub tran_gain_db: f64,
    pub tran_phase_deg: f64,
}

impl Pair {
    /// .tran gain less .ac gain, dB
    pub fn gain_difference_db(&self) -> f64 {
        self.tran_gain_db - self.ac_gain_db
    }

    /// .tran phase less .ac phase, wrapped into [-180, 180) degrees
    pub fn phase_difference_deg(&self) -> f64 {
        wrap_deg(self.tran_phase_deg - self.ac_phase_deg)
    }

    /// True when both differences are within their limits
    ///
    /// A NaN difference compares false, so it counts as over a limit.
    pub fn within(&self) -> bool {
        self.gain_difference_db().abs() <= GAIN_LIMIT_DB && self.phase_difference_deg().abs() <= PHASE_LIMIT_DEG
    }

    /// One table line: both analyses, the differences and the mark
    pub fn row(&self) -> String {
        let mark = if self.within() { "ok" } else { "over" };
        format!(
            "{:<6} {:<18} {:>9.4} {:>9.3} {:>9.4} {:>9.3} {:>+9.4} {:>+9.3}  {mark}",
            self.corner,
            self.code,
            self.ac_gain_db,
            self.ac_phase_deg,
            self.tran_gain_db,
            self.tran_phase_deg,
            self.gain_difference_db(),
            self.phase_difference_deg()
        )
    }

    fn label(&self) -> String {
        format!("{} {}", self.corner, self.code)
    }
}

/// Column names of `Pair::row`
pub fn header() -> String {
    format!(
        "{:<6} {:<18} {:>9} {:>9} {:>9} {:>9} {:>9} {:>9}  {}",
        "corner", "code", "ac dB", "ac deg", "tran dB", "tran deg", "diff dB", "diff deg", "check"
    )
}

/// Pairs judged against both limits, with the worst of each kind
#[derive(Clone, Debug)]
pub struct Verdict {
    pub pairs: Vec<Pair>,
    pub worst_gain: usize,
    pub worst_phase: usize,
}

/// Judge pairs against the gain and phase limits
pub fn judge(pairs: Vec<Pair>) -> Result<Verdict, String> {
    // Refuse an empty check
    if pairs.is_empty() {
        return Err("fftcheck has no codes to compare".to_string());
    }

    // Refuse values that are not finite
    for pair in &pairs {
        let values = [pair.ac_gain_db, pair.ac_phase_deg, pair.tran_gain_db, pair.tran_phase_deg];
        if !values.iter().all(|v| v.is_finite()) {
            return Err(format!(
                "{} has a value that is not finite (.ac {} dB, {} deg, .tran {} dB, {} deg)",
                pair.label(),
                pair.ac_gain_db,
                pair.ac_phase_deg,
                pair.tran_gain_db,
                pair.tran_phase_deg
            ));
        }
    }

    // Find the worst of each kind
    let (mut worst_gain, mut worst_phase) = (0, 0);
    for (index, pair) in pairs.iter().enumerate() {
        if pair.gain_difference_db().abs() > pairs[worst_gain].gain_difference_db().abs() {
            worst_gain = index;
        }
        if pair.phase_difference_deg().abs() > pairs[worst_phase].phase_difference_deg().abs() {
            worst_phase = index;
        }
    }
    Ok(Verdict { pairs, worst_gain, worst_phase })
}

impl Verdict {
    /// True when every pair is within both limits
    pub fn passed(&self) -> bool {
        self.over_limit() == 0
    }

    /// The worst difference of each kind and the verdict
    pub fn report(&self) -> String {
        let gain = &self.pairs[self.worst_gain];
        let phase = &self.pairs[self.worst_phase];
        let outcome = if self.passed() { "PASS" } else { "FAIL" };
        format!(
            "worst gain difference: {} {:+.4} dB (limit {GAIN_LIMIT_DB} dB)\n\
             worst phase difference: {} {:+.3} deg (limit {PHASE_LIMIT_DEG} deg)\n\
             fftcheck {outcome}: {} of {} codes over a limit\n",
            gain.label(),
            gain.gain_difference_db(),
            phase.label(),
            phase.phase_difference_deg(),
            self.over_limit(),
            self.pairs.len()
        )
    }

    fn over_limit(&self) -> usize {
        self.pairs.iter().filter(|pair| !pair.within()).count()
    }
}

/// Complex amplitude A e^(j phi) of the tone A cos(2 pi f t + phi) in a uniformly sampled record
///
/// This is a single-bin DFT at the tone frequency. Over a whole number of periods it
/// equals the FFT's bin of the tone, scaled by 2 / N, and the phase refers to t = 0.
pub fn tone_bin(samples: &[f64], start_s: f64, step_s: f64, frequency_hz: f64) -> Result<C64, String> {
    // Refuse an empty record or a bad grid
    if samples.is_empty() {
        return Err("the record is empty".to_string());
    }
    if !(step_s.is_finite() && step_s > 0.0 && start_s.is_finite() && frequency_hz.is_finite() && frequency_hz > 0.0) {
        return Err(format!("the record's grid (start {start_s} s, step {step_s} s, tone {frequency_hz} Hz) is not usable"));
    }

    // Refuse a record of part periods
    let periods = samples.len() as f64 * step_s * frequency_hz;
    if (periods - periods.round()).abs() > 1e-6 || periods.round() < 1.0 {
        return Err(format!("the record spans {periods} periods, not a whole number"));
    }

    // Correlate with the tone
    let omega = 2.0 * PI * frequency_hz;
    let mut sum = C64::ZERO;
    for (n, &value) in samples.iter().enumerate() {
        if !value.is_finite() {
            return Err(format!("sample {n} of the record is {value}"));
        }
        let (sin, cos) = (omega * (start_s + n as f64 * step_s)).sin_cos();
        sum = sum + C64::new(value * cos, -value * sin);
    }
    let scale = 2.0 / samples.len() as f64;
    Ok(C64::new(scale * sum.re, scale * sum.im))
}

/// .ac gain and phase printed in a run's log
pub fn read_ac(log: &Path) -> Result<(f64, f64), String> {
    let shown = log.display();
    let text = std::fs::read_to_string(log).map_err(|e| format!("{shown}: cannot read the log: {e}"))?;
    let values = read_printed(&text, &["ac_gain_db", "ac_phase_deg"]).map_err(|e| format!("{shown}: {e}"))?;
    Ok((values["ac_gain_db"], values["ac_phase_deg"]))
}

/// .tran gain and phase of the tone record in a run's raw file
pub fn read_tran(raw: &Path, tran: &Tran, frequency_hz: f64) -> Result<(f64, f64), String> {
    let shown = raw.display();
    let plots = spice::read_raw(raw)?;
    let plot = plots
        .iter()
        .find(|p| p.name.starts_with("Transient Analysis") && !p.complex)
        .ok_or_else(|| format!("{shown}: the raw file holds no transient plot"))?;
    let time = plot.real("time").map_err(|e| format!("{shown}: {e}"))?;
    let vin = plot.real("vin").map_err(|e| format!("{shown}: {e}"))?;
    let vout = plot.real("vout").map_err(|e| format!("{shown}: {e}"))?;

    // Check the record's length and start
    let samples = tran.samples();
    if time.len() < samples {
        return Err(format!("{shown}: the record holds {} points, fewer than {samples}", time.len()));
    }
    let period_s = 1.0 / frequency_hz;
    let step_s = period_s / f64::from(tran.steps_per_period);
    let start_s = f64::from(tran.settle_periods) * period_s;
    if (time[0] - start_s).abs() > 1e-3 * step_s {
        return Err(format!("{shown}: the record starts at {} s, not after the settling at {start_s} s", time[0]));
    }

    // Check the uniform grid
    for (n, &t) in time.iter().take(samples).enumerate() {
        if (t - time[0] - n as f64 * step_s).abs() > 1e-3 * step_s {
            return Err(format!("{shown}: point {n} at {t} s is off the uniform grid of {step_s} s"));
        }
    }

    // Divide the tone's bins
    let input = tone_bin(&vin[..samples], time[0], step_s, frequency_hz).map_err(|e| format!("{shown}: vin: {e}"))?;
    let output = tone_bin(&vout[..samples], time[0], step_s, frequency_hz).map_err(|e| format!("{shown}: vout: {e}"))?;
    if input.abs() == 0.0 {
        return Err(format!("{shown}: vin holds no tone"));
    }
    let gain = output / input;
    Ok((20.0 * gain.abs().log10(), gain.arg_deg()))
}

/// Pair of one run folder: the .ac from its log, the .tran from its raw file
pub fn read_run(folder: &Path, corner: &str, code: &str, tran: &Tran, frequency_hz: f64) -> Result<Pair, String> {
    let (ac_gain_db, ac_phase_deg) = read_ac(&folder.join(LOG))?;
    let (tran_gain_db, tran_phase_deg) = read_tran(&folder.join(RAW), tran, frequency_hz)?;
    Ok(Pair { corner: corner.to_string(), code: code.to_string(), ac_gain_db, ac_phase_deg, tran_gain_db, tran_phase_deg })
}

#[cfg(test)]
mod tests {
    use super::*;

    const FREQUENCY_HZ: f64 = 2.4e9;

    fn pair(code: &str, gain_db: (f64, f64), phase_deg: (f64, f64)) -> Pair {
        Pair {
            corner: "tt".to_string(),
            code: code.to_string(),
            ac_gain_db: gain_db.0,
            ac_phase_deg: phase_deg.0,
            tran_gain_db: gain_db.1,
            tran_phase_deg: phase_deg.1,
        }
    }

    #[test]
    fn limits_split_at_a_tenth_db_and_one_degree() {
        // differences exactly on and just past each limit, on either side
        for (gain, phase, passes) in [
            ((0.0, 0.1), (0.0, 0.0), true),
            ((0.0, -0.1), (0.0, 0.0), true),
            ((0.0, 0.0), (0.0, 1.0), true),
            ((0.0, 0.0), (0.0, -1.0), true),
            ((-2.0, -2.0999), (30.0, 30.999), true),
            ((0.0, 0.1001), (0.0, 0.0), false),
            ((0.0, -0.1001), (0.0, 0.0), false),
            ((0.0, 0.0), (0.0, 1.001), false),
            ((0.0, 0.0), (0.0, -1.001), false),
        ] {
            let verdict = judge(vec![pair("k 8", gain, phase)]).unwrap();
            let p = &verdict.pairs[0];
            println!("{:+.4} dB, {:+.4} deg: passed {}", p.gain_difference_db(), p.phase_difference_deg(), verdict.passed());
            assert_eq!(verdict.passed(), passes);
        }
    }

    #[test]
    fn phase_wraps_across_180_degrees() {
        // 179.5 to -179.5 is +1.0 deg, and -179.5 to 179.499 is -1.001 deg
        for (ac, tran, difference, passes) in
            [(179.5, -179.5, 1.0, true), (-179.5, 179.5, -1.0, true), (179.5, -179.499, 1.001, false), (-179.5, 179.499, -1.001, false)]
        {
            let verdict = judge(vec![pair("k 24", (0.0, 0.0), (ac, tran))]).unwrap();
            let found = verdict.pairs[0].phase_difference_deg();
            println!(".ac {ac} deg, .tran {tran} deg: difference {found:+.4} deg, passed {}", verdict.passed());
            assert!((found - difference).abs() < 1e-9);
            assert_eq!(verdict.passed(), passes);
        }
    }

    #[test]
    fn finds_worst_of_each_kind_in_either_order() {
        let gain_heavy = pair("k 8", (-1.5, -1.55), (20.0, 20.2));
        let phase_heavy = pair("k 40", (-1.5, -1.52), (-160.0, -160.7));
        for (pairs, gain_index, phase_index) in [(vec![gain_heavy.clone(), phase_heavy.clone()], 0, 1), (vec![phase_heavy, gain_heavy], 1, 0)] {
            let verdict = judge(pairs).unwrap();
            print!("{}", verdict.report());
            assert_eq!((verdict.worst_gain, verdict.worst_phase), (gain_index, phase_index));
            assert_eq!(verdict.pairs[verdict.worst_gain].code, "k 8");
            assert_eq!(verdict.pairs[verdict.worst_phase].code, "k 40");
            assert!(verdict.passed());
        }
    }

    #[test]
    fn refuses_empty_and_nan() {
        let empty = judge(Vec::new());
        let nan = judge(vec![pair("k 56", (-1.5, f64::NAN), (0.0, 0.0))]);
        println!("empty: {empty:?}\nnan: {nan:?}");
        assert!(empty.is_err());
        assert!(nan.unwrap_err().contains("k 56"));
    }

    #[test]
    fn tone_bin_matches_hand_calculation() {
        // x(t) = 0.2 + 2.5 cos(2 pi f t + 30 deg) + 0.4 cos(4 pi f t - 70 deg), f = 2.4 GHz
        // The bin at f holds 2.5 e^(j 30 deg) = 2.16506 + j 1.25000; the offset and the
        // second harmonic fall in other bins over whole periods.
        let period_s = 1.0 / FREQUENCY_HZ;
        let step_s = period_s / 16.0;
        let signal = |t: f64| {
            let phase = 2.0 * PI * FREQUENCY_HZ * t;
            0.2 + 2.5 * (phase + 30f64.to_radians()).cos() + 0.4 * (2.0 * phase - 70f64.to_radians()).cos()
        };

        // records that start on a period and 0.37 of a period after one
        for start_s in [5.0 * period_s, 5.37 * period_s] {
            let samples: Vec<f64> = (0..48).map(|n| signal(start_s + n as f64 * step_s)).collect();
            let bin = tone_bin(&samples, start_s, step_s, FREQUENCY_HZ).unwrap();
            println!("start {:.2} periods: {:.6} + j{:.6}, {:.6} at {:.4} deg", start_s / period_s, bin.re, bin.im, bin.abs(), bin.arg_deg());
            assert!((bin.re - 2.165064).abs() < 1e-6 && (bin.im - 1.25).abs() < 1e-6);
            assert!((bin.abs() - 2.5).abs() < 1e-9 && (bin.arg_deg() - 30.0).abs() < 1e-6);
        }
    }

    #[test]
    fn tone_bin_refuses_part_periods_and_nan() {
        let step_s = 1.0 / FREQUENCY_HZ / 16.0;
        let part = tone_bin(&[0.0; 40], 0.0, step_s, FREQUENCY_HZ);
        let mut samples = vec![0.0; 32];
        samples[7] = f64::NAN;
        let nan = tone_bin(&samples, 0.0, step_s, FREQUENCY_HZ);
        println!("part periods: {part:?}\nnan: {nan:?}");
        assert!(part.unwrap_err().contains("not a whole number"));
        assert!(nan.unwrap_err().contains("sample 7"));
    }

    #[test]
    fn tone_of_minus_40_dbm_is_4_47_mv_a_side() {
        // 1e-7 W = a^2 / 200 ohm, so a = sqrt(2e-5) = 4.4721 mV
        let amplitude = TRAN.amplitude_v();
        println!("-40 dBm from 100 ohm: {:.4} mV a side", 1e3 * amplitude);
        assert!((amplitude - 4.472136e-3).abs() < 1e-9);
    }
}

/// FFT check of the phase shifter
pub mod vm {
    use super::{Pair, Tran, read_run};
    use crate::size::passives::Corner;
    use crate::size::states::{FULL_SCALE, State, StateTable};
    use crate::size::vm::KIT;
    use crate::spice::{Job, RunStats, Runner};
    use serde::Deserialize;
    use std::fmt::Write;
    use std::path::Path;

    /// Corner that the check runs at
    pub const CORNER: &str = "tt";

    /// Carrier frequency, Hz
    pub const FREQUENCY_HZ: f64 = 2.4e9;

    /// States checked: 45, 135, 225 and 315 deg, one in each quadrant
    pub const STATES: [u8; 4] = [8, 24, 40, 56];

    /// Key of the state table in the sizing file
    pub const KEY: &str = "block.states.states";

    /// The four checked states of a table, refused unless each is there once with a
    /// valid code and the four cover every sign combination
    pub fn quadrant_states(table: &StateTable) -> Result<Vec<State>, String> {
        let mut found = Vec::new();
        for k in STATES {
            // Find the state once
            let matching: Vec<&State> = table.states.iter().filter(|s| s.k == k).collect();
            let state = match matching.as_slice() {
                [state] => *state,
                [] => return Err(format!("{KEY} has no state k = {k}")),
                _ => return Err(format!("{KEY} holds state k = {k} {} times", matching.len())),
            };

            // Check its code
            if state.si > 1 || state.sq > 1 {
                return Err(format!("{KEY}: state k = {k} has si = {}, sq = {} (each must be 0 or 1)", state.si, state.sq));
            }
            if state.i > FULL_SCALE || state.q > FULL_SCALE {
                return Err(format!("{KEY}: state k = {k} has i = {}, q = {} (each at most {FULL_SCALE})", state.i, state.q));
            }
            if state.i == 0 && state.q == 0 {
                return Err(format!("{KEY}: state k = {k} has the zero code"));
            }
            found.push(state.clone());
        }

        // Check the sign combinations
        let mut signs: Vec<(u8, u8)> = found.iter().map(|s| (s.si, s.sq)).collect();
        signs.sort();
        signs.dedup();
        if signs.len() != STATES.len() {
            return Err(format!("{KEY}: states k = 8, 24, 40 and 56 do not cover all four combinations of si and sq"));
        }
        Ok(found)
    }

    /// The four checked states of a sizing file; every message names the file and the key
    pub fn read_states(path: &Path) -> Result<Vec<State>, String> {
        #[derive(Deserialize)]
        struct Sizing {
            kit: String,
            block: Option<Block>,
        }
        #[derive(Deserialize)]
        struct Block {
            states: StateTable,
        }

        // Read the kit and the state table alone
        let shown = path.display();
        let text = std::fs::read_to_string(path).map_err(|e| format!("{shown}: cannot read the sizing file: {e}"))?;
        let deserializer = toml::Deserializer::parse(&text).map_err(|e| format!("{shown}: {}", e.to_string().trim_end()))?;
        let sizing: Sizing = serde_path_to_error::deserialize(deserializer)
            .map_err(|e| format!("{shown}: {}: {}", e.path(), e.inner().to_string().trim_end()))?;
        if sizing.kit != KIT {
            return Err(format!("{shown}: kit = \"{}\" is not a kit quevra checks (use \"{KIT}\")", sizing.kit));
        }
        let block = sizing.block.ok_or_else(|| format!("{shown}: the sizing has no block.states; write it with quevra size vm"))?;
        quadrant_states(&block.states).map_err(|e| format!("{shown}: {e}"))
    }

    /// Name of a state in the check's lines
    pub fn label(state: &State) -> String {
        format!("k {} ({} deg)", state.k, state.theta_deg)
    }

    /// Deck of one state: .ac at the carrier, then the tone's .tran record
    pub fn deck(netlist: &Path, corner: &Corner, state: &State, tran: &Tran) -> String {
        let level = |on: bool| if on { corner.vdd } else { 0.0 };
        let period_s = 1.0 / FREQUENCY_HZ;
        let step_s = period_s / f64::from(tran.steps_per_period);
        let start_s = f64::from(tran.settle_periods) * period_s;
        let stop_s = f64::from(tran.settle_periods + tran.record_periods) * period_s;
        let amplitude = tran.amplitude_v();

        let mut d = String::new();
        writeln!(d, "vm fftcheck at {} {}", corner.name, label(state)).unwrap();
        writeln!(d, ".lib cornerMOSlv.lib {}\n.lib cornerRES.lib res_{}\n.lib cornerCAP.lib cap_{}", corner.mos_section(), corner.res, corner.cap).unwrap();
        writeln!(d, ".temp {}\n.include {}", corner.temp, netlist.display()).unwrap();

        // block, supply and code
        writeln!(d, "\n* block, supply and code\nxvm inp inn outp outn en si sq i3 i2 i1 i0 q3 q2 q1 q0 vdd vss vm").unwrap();
        writeln!(d, "vdd vdd 0 {0}\nvss vss 0 0\nven en 0 {0}", corner.vdd).unwrap();
        writeln!(d, "vsi si 0 {}\nvsq sq 0 {}", level(state.si == 1), level(state.sq == 1)).unwrap();
        for (array, magnitude) in [("i", state.i), ("q", state.q)] {
            for bit in 0..4 {
                writeln!(d, "v{array}{bit} {array}{bit} 0 {}", level(magnitude >> bit & 1 == 1)).unwrap();
            }
        }

        // differential source of 100 ohm and the specified load
        writeln!(d, "\n* source in antiphase and load").unwrap();
        writeln!(d, "vs_p src_p 0 dc 0 ac 0.5 sin(0 {amplitude:e} {FREQUENCY_HZ:e})").unwrap();
        writeln!(d, "vs_n src_n 0 dc 0 ac 0.5 180 sin(0 {:e} {FREQUENCY_HZ:e})", -amplitude).unwrap();
        writeln!(d, "rs_p src_p inp 50\nrs_n src_n inn 50\ncl_p outp 0 50f\ncl_n outn 0 50f").unwrap();

        // Step the sources in 32 steps alone, with no transient fallback, because
        // ngspice's default operating-point search takes several times longer on
        // the whole block and the fallback ends at an operating point that is not
        // settled.
        writeln!(d, "\n.control\nset num_threads=1\nset filetype=ascii\noptran 0 0 32 0 0 0").unwrap();

        // .ac gain and phase
        writeln!(d, "\n* gain and phase by .ac\nac lin 1 {FREQUENCY_HZ:e} {FREQUENCY_HZ:e}").unwrap();
        writeln!(d, "let gain = (v(outp)-v(outn))/(v(inp)-v(inn))\nlet ac_gain_db = db(gain)\nlet ac_phase_deg = cph(gain)*180/pi").unwrap();
        writeln!(d, "print ac_gain_db ac_phase_deg").unwrap();

        // settled tone on the record's grid
        writeln!(d, "\n* settle the tone, then keep the record on a uniform grid").unwrap();
        writeln!(d, "tran {step_s:e} {stop_s:e} {start_s:e} {step_s:e}").unwrap();
        writeln!(d, "linearize v(inp) v(inn) v(outp) v(outn)\nlet vin = v(inp)-v(inn)\nlet vout = v(outp)-v(outn)").unwrap();
        writeln!(d, "write {} vin vout\n.endc\n.end", super::RAW).unwrap();
        d
    }

    /// One run per state on the runner; `show` gets each pair as its run is read
    pub fn run(
        netlist: &Path,
        corner: &Corner,
        states: &[State],
        tran: &Tran,
        runner: &Runner,
        show: &(dyn Fn(&Pair) + Sync),
    ) -> Result<(Vec<Pair>, RunStats), String> {
        let netlist = std::fs::canonicalize(netlist).map_err(|e| format!("{}: {e}", netlist.display()))?;
        let jobs: Vec<Job> =
            states.iter().map(|s| Job { name: format!("fftcheck {} {}", corner.name, label(s)), deck: deck(&netlist, corner, s, tran) }).collect();
        runner.run(&jobs, |job, folder| {
            let index = jobs.iter().position(|j| std::ptr::eq(j, job)).expect("job of the check");
            let pair = read_run(folder, &corner.name, &label(&states[index]), tran, FREQUENCY_HZ)?;
            show(&pair);
            Ok(pair)
        })
    }
}
