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
