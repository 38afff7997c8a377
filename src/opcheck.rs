// Operating point check

use std::collections::BTreeMap;

/// Values of the asked-for names from an ngspice log of `print` lines
///
/// Lines of the form `name = value` for other names, and every other line,
/// are ignored. An asked-for name must appear exactly once with a finite value.
pub fn read_printed(text: &str, names: &[&str]) -> Result<BTreeMap<String, f64>, String> {
    let mut values = BTreeMap::new();
    let mut lines_seen: BTreeMap<&str, usize> = BTreeMap::new();

    for (index, line) in text.lines().enumerate() {
        let number = index + 1;

        // Split name and value
        let Some((left, right)) = line.split_once('=') else { continue };
        let name = left.trim();
        if !is_printed_name(name) || !names.contains(&name) {
            continue;
        }

        // Refuse repeats
        if let Some(first) = lines_seen.insert(name, number) {
            return Err(format!("{name} is printed twice (lines {first} and {number})"));
        }

        // Parse the value
        let text_value = right.trim();
        let value: f64 = text_value
            .parse()
            .map_err(|_| format!("{name} on line {number} has the value '{text_value}', which is not a number"))?;
        if !value.is_finite() {
            return Err(format!("{name} on line {number} has the value '{text_value}', which is not finite"));
        }
        values.insert(name.to_string(), value);
    }

    // Name the missing figures
    let missing: Vec<&str> = names.iter().copied().filter(|name| !values.contains_key(*name)).collect();
    if !missing.is_empty() {
        return Err(format!("the log does not print {}", missing.join(", ")));
    }
    Ok(values)
}

fn is_printed_name(name: &str) -> bool {
    !name.is_empty() && name.bytes().all(|b| b.is_ascii_lowercase() || b.is_ascii_digit() || b == b'_')
}

/// One figure of one corner and state, as sized and as measured by ngspice
#[derive(Clone, Debug, PartialEq)]
pub struct Figure {
    pub name: String,
    pub corner: String,
    pub state: String,
    pub sized: f64,
    pub measured: f64,
}

impl Figure {
    /// Relative difference (measured - sized) / |sized|
    pub fn difference(&self) -> f64 {
        (self.measured - self.sized) / self.sized.abs()
    }

    fn label(&self) -> String {
        format!("{} {} {}", self.corner, self.state, self.name)
    }
}

/// Figures judged against one limit on their relative difference
#[derive(Clone, Debug)]
pub struct Verdict {
    pub figures: Vec<Figure>,
    pub worst: Option<usize>,
    pub limit: f64,
}

/// Judge figures against a limit given as a fraction (0.10 for 10 percent)
pub fn judge(figures: Vec<Figure>, limit: f64) -> Result<Verdict, String> {
    // Refuse an empty check
    if figures.is_empty() {
        return Err("opcheck has no figures to compare".to_string());
    }

    // Refuse a bad limit
    if !(limit.is_finite() && limit >= 0.0) {
        return Err(format!("opcheck limit {limit} must be a finite fraction of zero or more"));
    }

    // Refuse undefined differences
    for figure in &figures {
        if figure.sized == 0.0 {
            return Err(format!("{} has a sized value of zero, so its difference is undefined", figure.label()));
        }
        if !(figure.sized.is_finite() && figure.measured.is_finite()) {
            return Err(format!(
                "{} has a value that is not finite (sized {}, measured {})",
                figure.label(),
                figure.sized,
                figure.measured
            ));
        }
    }

    // Find the worst figure
    let mut worst = 0;
    for (index, figure) in figures.iter().enumerate() {
        if figure.difference().abs() > figures[worst].difference().abs() {
            worst = index;
        }
    }
    Ok(Verdict { figures, worst: Some(worst), limit })
}

impl Verdict {
    /// True when there are figures and every one is within the limit
    pub fn passed(&self) -> bool {
        !self.figures.is_empty() && self.over_limit() == 0
    }

    /// Table of every figure, the worst figure and the verdict
    pub fn report(&self) -> String {
        let mut lines = vec![header()];
        lines.extend(self.figures.iter().map(|figure| print_row(figure, self.limit)));

        // Name the worst figure
        match self.worst.and_then(|index| self.figures.get(index)) {
            Some(figure) => lines.push(format!("worst: {} {:+.2} %", figure.label(), 100.0 * figure.difference())),
            None => lines.push("worst: none".to_string()),
        }

        // State the verdict
        let outcome = if self.passed() { "PASS" } else { "FAIL" };
        lines.push(format!(
            "opcheck {outcome}: {} of {} figures over the {:.1} % limit",
            self.over_limit(),
            self.figures.len(),
            100.0 * self.limit
        ));
        lines.join("\n") + "\n"
    }

    fn over_limit(&self) -> usize {
        self.figures.iter().filter(|figure| !within(figure, self.limit)).count()
    }
}

// A NaN difference compares false, so it counts as over the limit
fn within(figure: &Figure, limit: f64) -> bool {
    figure.difference().abs() <= limit
}

fn header() -> String {
    format!("{:<8} {:<9} {:<22} {:>12} {:>12} {:>9}  {}", "corner", "state", "figure", "sized", "measured", "diff", "check")
}

/// One table line: corner, state, name, sized, measured, signed difference in percent
pub fn print_row(figure: &Figure, limit: f64) -> String {
    let mark = if within(figure, limit) { "ok" } else { "over" };
    format!(
        "{:<8} {:<9} {:<22} {:>12} {:>12} {:>7.2} %  {mark}",
        figure.corner,
        figure.state,
        figure.name,
        scientific(figure.sized),
        scientific(figure.measured),
        100.0 * figure.difference()
    )
}

// Write the exponent with a sign and two digits, as ngspice does
fn scientific(value: f64) -> String {
    let text = format!("{value:.4e}");
    match text.split_once('e').map(|(mantissa, exponent)| (mantissa, exponent.parse::<i32>())) {
        Some((mantissa, Ok(exponent))) => format!("{mantissa}e{exponent:+03}"),
        _ => text,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const LOG: &str = "\
******
** ngspice-45 : Circuit level simulation program
** The U. C. Berkeley CAD Group
******

Note: No compatibility mode selected!

Circuit: vm opcheck tt 15,15

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
tail_vds_unit = 2.413000e-01
tail_id_unit = 1.562500e-05
vdd = 1.200000e+00
out_cm = 6.875000e-01
ngspice-45 done
";

    const NAMES: [&str; 3] = ["tail_vds_unit", "tail_id_unit", "out_cm"];

    fn figure(name: &str, sized: f64, measured: f64) -> Figure {
        Figure { name: name.to_string(), corner: "tt".to_string(), state: "15,15".to_string(), sized, measured }
    }

    #[test]
    fn limit_splits_near_ten_percent() {
        for (measured, passes) in [(1.105, false), (0.895, false), (1.095, true), (0.905, true)] {
            let verdict = judge(vec![figure("tail_vds_unit", 1.0, measured)], 0.10).unwrap();
            let difference = 100.0 * verdict.figures[0].difference();
            println!("sized 1.0, measured {measured}: {difference:+.2} %, passed {}", verdict.passed());
            assert_eq!(verdict.passed(), passes);
        }
    }

    #[test]
    fn finds_worst_in_either_order() {
        let small = figure("tail_id_unit", 2.0, 2.1);
        let large = figure("out_cm", 0.5, 0.4);
        for (figures, expected) in [(vec![small.clone(), large.clone()], 1), (vec![large, small], 0)] {
            let verdict = judge(figures, 0.10).unwrap();
            print!("{}", verdict.report());
            assert_eq!(verdict.worst, Some(expected));
            assert_eq!(verdict.figures[expected].name, "out_cm");
            assert!(!verdict.passed());
        }
    }

    #[test]
    fn refuses_zero_sized_value() {
        let result = judge(vec![figure("tail_id_unit", 1.0, 1.0), figure("out_cm", 0.0, 0.1)], 0.10);
        println!("zero sized: {result:?}");
        assert!(result.unwrap_err().contains("out_cm"));
    }

    #[test]
    fn refuses_empty_list() {
        let result = judge(Vec::new(), 0.10);
        println!("empty: {result:?}");
        assert!(result.is_err());
    }

    #[test]
    fn reads_names_from_log() {
        let values = read_printed(LOG, &NAMES).unwrap();
        println!("read {values:?}");
        assert_eq!(values.len(), 3);
        assert_eq!(values["tail_vds_unit"], 2.413e-1);
        assert_eq!(values["tail_id_unit"], 1.5625e-5);
        assert_eq!(values["out_cm"], 6.875e-1);
    }

    #[test]
    fn refuses_bad_logs() {
        let missing = LOG.replace("out_cm = 6.875000e-01\n", "");
        let garbled = LOG.replace("tail_vds_unit = 2.413000e-01", "tail_vds_unit = 2.4x-01");
        let nan = LOG.replace("out_cm = 6.875000e-01", "out_cm = nan");
        let duplicate = format!("{LOG}tail_id_unit = 1.562500e-05\n");
        for (what, text, named) in [
            ("missing", missing, "out_cm"),
            ("garbled", garbled, "tail_vds_unit"),
            ("nan", nan, "out_cm"),
            ("duplicate", duplicate, "tail_id_unit"),
        ] {
            let result = read_printed(&text, &NAMES);
            println!("{what}: {result:?}");
            assert!(result.unwrap_err().contains(named), "{what} does not name {named}");
        }
    }
}

/// Operating-point check of the phase shifter
pub mod vm {
    use super::{Figure, read_printed};
    use crate::size::bias::BiasPoint;
    use crate::size::passives::Corner;
    use crate::size::vm::{Prediction, VmSizing};
    use crate::spice::{Job, Runner};
    use std::collections::BTreeMap;
    use std::fmt::Write;
    use std::path::Path;

    /// Corners that the check runs at
    pub const CORNERS: [&str; 4] = ["tt", "ss_cold", "ss_hot", "ff_hot"];

    /// States of the block: enable and the code (si, sq, I, Q); the last
    /// enabled state sets both signs, so that the n lines are driven too
    pub const STATES: [(&str, bool, [u8; 4]); 4] = [
        ("15,15", true, [0, 0, 15, 15]),
        ("full_scale", true, [0, 0, 15, 0]),
        ("signs", true, [1, 1, 15, 15]),
        ("disabled", false, [0, 0, 15, 15]),
    ];

    /// True when half the units steer, as at the full-scale code
    fn half_steering(code: [u8; 4]) -> bool {
        code[2] as u32 + code[3] as u32 == 15
    }

    /// Decoded line of one magnitude bit: to the output of the same sign, of the opposite sign, or to vdd
    #[derive(Clone, Copy, Debug, PartialEq, Eq)]
    pub enum Line {
        P,
        N,
        D,
    }

    impl Line {
        pub const ALL: [Line; 3] = [Line::P, Line::N, Line::D];

        /// Net of this line for one bit of one array, as the block netlist names it
        pub fn net(self, array: &str, bit: usize) -> String {
            let prefix = match self {
                Line::P => 'p',
                Line::N => 'n',
                Line::D => 'd',
            };
            format!("{prefix}{array}{bit}")
        }
    }

    /// Line that is high on each bit (index 0 to 3) of one array's sign and magnitude
    pub fn high_lines(sign: u8, magnitude: u8) -> [Line; 4] {
        std::array::from_fn(|bit| match (magnitude >> bit & 1 == 1, sign == 1) {
            (false, _) => Line::D,
            (true, false) => Line::P,
            (true, true) => Line::N,
        })
    }

    /// Nets of every decoded line of both arrays
    pub fn line_nets() -> Vec<String> {
        let mut nets = Vec::new();
        for array in ["i", "q"] {
            for bit in (0..4).rev() {
                nets.extend(Line::ALL.map(|line| line.net(array, bit)));
            }
        }
        nets
    }

    /// The array units that carry current, as the block netlist names them
    pub fn units() -> Vec<String> {
        let mut names = Vec::new();
        for array in ["i", "q"] {
            for bit in 0..4u32 {
                for k in 0..(1usize << bit) {
                    names.push(format!("u{array}{bit}_{k}"));
                }
            }
        }
        names
    }

    fn device(path: &str, kind: &str, value: &str) -> String {
        format!("@n.xvm.{path}.n{kind}[{value}]")
    }

    /// Deck of one corner and state: the bench around the block and its figures
    pub fn deck(netlist: &Path, corner: &Corner, state: &str, enabled: bool, code: [u8; 4]) -> String {
        let level = |on: bool| if on { corner.vdd } else { 0.0 };
        let mut d = String::new();
        writeln!(d, "vm opcheck at {} {state}", corner.name).unwrap();
        writeln!(d, ".lib cornerMOSlv.lib {}\n.lib cornerRES.lib res_{}\n.lib cornerCAP.lib cap_{}", corner.mos_section(), corner.res, corner.cap).unwrap();
        writeln!(d, ".temp {}\n.include {}", corner.temp, netlist.display()).unwrap();

        // block, supply, source and load
        writeln!(d, "xvm inp inn outp outn en si sq i3 i2 i1 i0 q3 q2 q1 q0 vdd vss vm").unwrap();
        writeln!(d, "vdd vdd 0 {}\nvss vss 0 0", corner.vdd).unwrap();
        writeln!(d, "vsrc src 0 0\nrs_p src inp 50\nrs_n src inn 50\ncl_p outp 0 50f\ncl_n outn 0 50f").unwrap();
        writeln!(d, "ven en 0 {}\nvsi si 0 {}\nvsq sq 0 {}", level(enabled), level(code[0] == 1), level(code[1] == 1)).unwrap();
        for (array, magnitude) in [("i", code[2]), ("q", code[3])] {
            for bit in 0..4 {
                writeln!(d, "v{array}{bit} {array}{bit} 0 {}", level(magnitude >> bit & 1 == 1)).unwrap();
            }
        }

        // Step the sources alone, because ngspice's default search takes several
        // times longer on the whole block. Take 64 steps, because 32 do not
        // converge at ss_cold with the block disabled.
        writeln!(d, ".control\nset num_threads=1\noptran 0 0 64 0 0 0\nop").unwrap();

        // print the figures by name
        let mut figures: Vec<(String, String)> = vec![
            ("reference_ua".into(), format!("{}*1e6", device("xref_diode", "sg13_lv_nmos", "ids"))),
            ("gate_bias_v".into(), "v(xvm.vbias)".into()),
            ("supply_ua".into(), "-i(vdd)*1e6".into()),
        ];
        if enabled {
            figures.extend([
                ("replica_tail_vds_v".into(), "v(xvm.r_s)".into()),
                ("tail_vds_unit_v".into(), "v(xvm.xarray.xui0_0.tail)".into()),
                ("pair_vds_v".into(), "v(xvm.xarray.xui0_0.da)-v(xvm.xarray.xui0_0.tail)".into()),
                ("switch_vds_v".into(), "v(outp)-v(xvm.xarray.xui0_0.da)".into()),
                ("output_cm_v".into(), "(v(outp)+v(outn))/2".into()),
                ("gm_lsb_ms".into(), format!("{}*1e3", device("xarray.xui0_0.xpair_p", "sg13_lv_nmos", "gm"))),
                ("tail_ua_master".into(), format!("{}*1e6", device("xm_tail", "sg13_lv_nmos", "ids"))),
            ]);
            for unit in units() {
                figures.push((format!("tail_ua_{unit}"), format!("{}*1e6", device(&format!("xarray.x{unit}.xtail"), "sg13_lv_nmos", "ids"))));
            }
            figures.extend(line_nets().into_iter().map(|net| (format!("level_{net}"), format!("v(xvm.{net})"))));
        }
        for (name, expression) in &figures {
            writeln!(d, "let {name} = {expression}\nprint {name}").unwrap();
        }
        writeln!(d, ".endc\n.end").unwrap();
        d
    }

    /// Names that a deck prints
    pub fn printed(enabled: bool) -> Vec<String> {
        let mut names: Vec<String> = ["reference_ua", "gate_bias_v", "supply_ua"].map(String::from).to_vec();
        if enabled {
            names.extend(
                ["replica_tail_vds_v", "tail_vds_unit_v", "pair_vds_v", "switch_vds_v", "output_cm_v", "gm_lsb_ms", "tail_ua_master"].map(String::from),
            );
            names.extend(units().into_iter().map(|u| format!("tail_ua_{u}")));
            names.extend(line_nets().into_iter().map(|net| format!("level_{net}")));
        }
        names
    }

    /// Sized VDS of ui0_0's tail, pair and the switch that is on, in one enabled state
    ///
    /// With its sign set ui0_0 crosses into outn, which sits at the level of outp.
    pub fn stack_vds(code: [u8; 4], b: &BiasPoint) -> [f64; 3] {
        if half_steering(code) { [b.tail_vds_v, b.pair_vds_fs_v, b.switch_vds_fs_v] } else { [b.tail_vds_v, b.pair_vds_v, b.switch_vds_v] }
    }

    /// Printed values of one corner and state
    #[derive(Clone, Debug)]
    pub struct Run {
        pub corner: String,
        pub vdd: f64,
        pub state: String,
        pub enabled: bool,
        pub code: [u8; 4],
        pub measured: BTreeMap<String, f64>,
    }

    /// Name, sized and measured value of every decoded line of an enabled run:
    /// a line that must be high against vdd, and vdd less a line that must be low
    pub fn line_levels(run: &Run) -> Vec<(String, f64, f64)> {
        let mut levels = Vec::new();
        for (array, sign, magnitude) in [("i", run.code[0], run.code[2]), ("q", run.code[1], run.code[3])] {
            let high = high_lines(sign, magnitude);
            for bit in (0..4).rev() {
                for line in Line::ALL {
                    let net = line.net(array, bit);
                    let level = run.measured[&format!("level_{net}")];
                    if line == high[bit] {
                        levels.push((format!("line_high_{net}"), run.vdd, level));
                    } else {
                        levels.push((format!("line_low_{net}"), run.vdd, run.vdd - level));
                    }
                }
            }
        }
        levels
    }

    /// Figures of one run against the sizing's prediction
    ///
    /// A decoded line that must be low is judged as its distance below vdd, so
    /// that both kinds of line have vdd as their sized value.
    pub fn figures(run: &Run, p: &Prediction) -> Vec<Figure> {
        let b = &p.bias;
        let measured = |name: &str| run.measured[name];
        let mut triples: Vec<(String, f64, f64)> = vec![("reference_ua".into(), b.reference_ua, measured("reference_ua"))];
        if run.enabled {
            // bias, gain and currents
            let output_cm = if half_steering(run.code) { b.output_cm_fs_v } else { b.output_cm_v };
            for (name, sized) in [
                ("gate_bias_v", b.gate_bias_v),
                ("replica_tail_vds_v", b.replica_tail_vds_v),
                ("output_cm_v", output_cm),
                ("gm_lsb_ms", b.gm_lsb_ms),
                ("tail_ua_master", b.master_ua),
            ] {
                triples.push((name.to_string(), sized, measured(name)));
            }
            triples.extend(units().into_iter().map(|u| {
                let name = format!("tail_ua_{u}");
                let value = measured(&name);
                (name, b.unit_ua, value)
            }));

            // stack of ui0_0
            let names = ["tail_vds_unit_v", "pair_vds_v", "switch_vds_v"];
            for (name, sized) in names.into_iter().zip(stack_vds(run.code, b)) {
                triples.push((name.to_string(), sized, measured(name)));
            }

            // decoded lines against vdd
            triples.extend(line_levels(run));
        } else {
            triples.extend([
                ("gate_bias_v".to_string(), b.gate_bias_disabled_v, measured("gate_bias_v")),
                ("supply_ua".to_string(), b.disabled.total_ua, measured("supply_ua")),
            ]);
        }
        triples
            .into_iter()
            .map(|(name, sized, value)| Figure { name, corner: run.corner.clone(), state: run.state.clone(), sized, measured: value })
            .collect()
    }

    /// One ngspice run per corner and state, in the order of the corners and states
    pub fn run(netlist: &Path, corners: &[Corner], runner: &Runner) -> Result<Vec<Run>, String> {
        let netlist = std::fs::canonicalize(netlist).map_err(|e| format!("{}: {e}", netlist.display()))?;
        let mut jobs = Vec::new();
        let mut keys = Vec::new();
        for name in CORNERS {
            let corner = corners.iter().find(|c| c.name == name).ok_or_else(|| format!("the corners have no {name}"))?;
            for (state, enabled, code) in STATES {
                jobs.push(Job { name: format!("opcheck {name} {state}"), deck: deck(&netlist, corner, state, enabled, code) });
                keys.push((corner, state, enabled, code));
            }
        }
        let (values, _) = runner.run(&jobs, |job, folder| {
            let index = jobs.iter().position(|j| std::ptr::eq(j, job)).expect("job of the check");
            let log = std::fs::read_to_string(folder.join("ngspice.log")).map_err(|e| format!("ngspice.log: {e}"))?;
            let names = printed(keys[index].2);
            let refs: Vec<&str> = names.iter().map(String::as_str).collect();
            read_printed(&log, &refs)
        })?;
        Ok(keys
            .into_iter()
            .zip(values)
            .map(|((corner, state, enabled, code), measured)| Run {
                corner: corner.name.clone(),
                vdd: corner.vdd,
                state: state.to_string(),
                enabled,
                code,
                measured,
            })
            .collect())
    }

    /// Prediction of a corner in the sizing
    pub fn prediction<'a>(sizing: &'a VmSizing, corner: &str) -> Result<&'a Prediction, String> {
        sizing.block()?.corners.iter().find(|p| p.corner == corner).ok_or_else(|| format!("the sizing predicts no corner {corner}"))
    }

    #[cfg(test)]
    mod tests {
        use super::*;

        #[test]
        fn decodes_sign_and_magnitude() {
            let expected = |sign: u8| {
                let on = if sign == 1 { Line::N } else { Line::P };
                [Line::D, on, Line::D, on]
            };
            for order in [[0, 1], [1, 0]] {
                for sign in order {
                    let lines = high_lines(sign, 0b1010);
                    println!("sign {sign}, magnitude 0b1010: bits 0 to 3 high on {lines:?}");
                    assert_eq!(lines, expected(sign));
                }
            }
        }

        /// Run at code si = 1, sq = 0, I = 15, Q = 0 whose lines sit where `high` puts them
        fn run_with_lines(high: impl Fn(&str) -> bool) -> Run {
            let measured = line_nets().into_iter().map(|net| (format!("level_{net}"), if high(&net) { 1.2 } else { 0.0 })).collect();
            Run { corner: "tt".into(), vdd: 1.2, state: "signs".into(), enabled: true, code: [1, 0, 15, 0], measured }
        }

        #[test]
        fn line_levels_follow_the_code() {
            // right levels: n lines of I and d lines of Q high
            let right = run_with_lines(|net| net.starts_with("ni") || net.starts_with("dq"));
            let levels = line_levels(&right);
            let worst = levels.iter().map(|(_, sized, measured)| (measured - sized).abs()).fold(0.0, f64::max);
            println!("right levels: {} lines, largest difference {worst} V", levels.len());
            assert_eq!(levels.len(), 24);
            assert_eq!(worst, 0.0);

            // p and n of I swapped, and every line low
            for (what, run) in [
                ("p and n swapped", run_with_lines(|net| net.starts_with("pi") || net.starts_with("dq"))),
                ("all low", run_with_lines(|_| false)),
            ] {
                let wrong: Vec<String> =
                    line_levels(&run).into_iter().filter(|(_, sized, measured)| (measured - sized).abs() > 0.1).map(|(name, _, _)| name).collect();
                println!("{what}: {} lines off: {wrong:?}", wrong.len());
                assert!(wrong.iter().any(|name| name == "line_high_ni3"));
                if what == "p and n swapped" {
                    assert!(wrong.iter().any(|name| name == "line_low_pi3"));
                }
            }
        }
    }
}
