// ngspice runs and raw files

use indicatif::{ProgressBar, ProgressStyle};
use std::io::IsTerminal;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::Mutex;
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::time::Instant;

/// Kit folder below $PDK_ROOT
pub const KIT_FOLDER: &str = "ihp-sg13g2";

/// One ngspice batch run: a deck that writes its results into its run folder
pub struct Job {
    pub name: String,
    pub deck: String,
}

/// Timing of a batch of runs
#[derive(Clone, Copy, Debug)]
pub struct RunStats {
    pub runs: usize,
    pub workers: usize,
    pub wall_s: f64,
    pub ngspice_cpu_s: f64,
}

/// Runs jobs on worker threads, each in its own run folder
pub struct Runner {
    pub root: PathBuf,
    pub workers: usize,
}

/// Path of $PDK_ROOT/ihp-sg13g2, refused when the kit is not there
pub fn kit_root() -> Result<PathBuf, String> {
    let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set; it must name the folder of the kits".to_string())?;
    let kit = Path::new(&root).join(KIT_FOLDER);
    if !kit.is_dir() {
        return Err(format!("{} does not exist; the kit {KIT_FOLDER} must be installed in PDK_ROOT", kit.display()));
    }
    Ok(kit)
}

/// Full path of ngspice on PATH
pub fn find_ngspice() -> Result<PathBuf, String> {
    let path = std::env::var_os("PATH").unwrap_or_default();
    std::env::split_paths(&path)
        .map(|dir| dir.join("ngspice"))
        .find(|candidate| candidate.is_file())
        .ok_or_else(|| "ngspice was not found on PATH; install ngspice 45".to_string())
}

fn children_cpu_seconds() -> f64 {
    // SAFETY: getrusage only writes into the zeroed struct it is given
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    unsafe { libc::getrusage(libc::RUSAGE_CHILDREN, &mut usage) };
    let seconds = |t: libc::timeval| t.tv_sec as f64 + t.tv_usec as f64 * 1e-6;
    seconds(usage.ru_utime) + seconds(usage.ru_stime)
}

impl Runner {
    pub fn new(root: PathBuf, workers: usize) -> Runner {
        Runner { root, workers: workers.max(1) }
    }

    /// One worker per core
    pub fn per_core(root: PathBuf) -> Runner {
        let cores = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
        Runner::new(root, cores)
    }

    /// Run every job and read its folder with `read`; results keep the job order
    ///
    /// The first failure stops the remaining jobs, and its message names the
    /// run folder, which is left as it was for inspection.
    pub fn run<T, F>(&self, jobs: &[Job], read: F) -> Result<(Vec<T>, RunStats), String>
    where
        T: Send,
        F: Fn(&Job, &Path) -> Result<T, String> + Sync,
    {
        let ngspice = find_ngspice()?;
        let kit = kit_root()?;
        let spiceinit = std::fs::read_to_string(kit.join("libs.tech/ngspice/.spiceinit"))
            .map_err(|e| format!("{}: {e}", kit.join("libs.tech/ngspice/.spiceinit").display()))?;
        std::fs::create_dir_all(&self.root).map_err(|e| format!("{}: cannot create run folders: {e}", self.root.display()))?;

        let workers = self.workers.min(jobs.len()).max(1);
        let next = AtomicUsize::new(0);
        let failed = AtomicBool::new(false);
        let results: Mutex<Vec<Option<T>>> = Mutex::new((0..jobs.len()).map(|_| None).collect());
        let first_error: Mutex<Option<String>> = Mutex::new(None);
        let progress = progress_bar(jobs.len());
        let cpu_before = children_cpu_seconds();
        let start = Instant::now();

        std::thread::scope(|scope| {
            for worker in 0..workers {
                let folder = self.root.join(format!("worker{worker}"));
                let (next, failed, results, first_error, progress) = (&next, &failed, &results, &first_error, &progress);
                let (ngspice, spiceinit, read) = (&ngspice, &spiceinit, &read);
                scope.spawn(move || {
                    loop {
                        let index = next.fetch_add(1, Ordering::SeqCst);
                        if index >= jobs.len() || failed.load(Ordering::SeqCst) {
                            break;
                        }
                        let job = &jobs[index];
                        match run_one(ngspice, spiceinit, &folder, job).and_then(|()| read(job, &folder)) {
                            Ok(value) => results.lock().unwrap()[index] = Some(value),
                            Err(message) => {
                                if !failed.swap(true, Ordering::SeqCst) {
                                    *first_error.lock().unwrap() = Some(format!("run {} in {}: {message}", job.name, folder.display()));
                                }
                                break;
                            }
                        }
                        progress.inc(1);
                    }
                });
            }
        });
        progress.finish_and_clear();

        if let Some(message) = first_error.into_inner().unwrap() {
            return Err(message);
        }
        let stats = RunStats {
            runs: jobs.len(),
            workers,
            wall_s: start.elapsed().as_secs_f64(),
            ngspice_cpu_s: children_cpu_seconds() - cpu_before,
        };
        let values = results.into_inner().unwrap().into_iter().map(|v| v.expect("every job ran")).collect();
        Ok((values, stats))
    }
}

fn progress_bar(count: usize) -> ProgressBar {
    if std::io::stderr().is_terminal() {
        let bar = ProgressBar::new(count as u64);
        bar.set_style(ProgressStyle::with_template("{bar:40} {pos}/{len} ngspice runs, {eta} left").expect("valid template"));
        bar
    } else {
        ProgressBar::hidden()
    }
}

/// Empty the run folder, write the deck and run ngspice in batch mode
fn run_one(ngspice: &Path, spiceinit: &str, folder: &Path, job: &Job) -> Result<(), String> {
    if folder.exists() {
        std::fs::remove_dir_all(folder).map_err(|e| format!("cannot empty the run folder: {e}"))?;
    }
    std::fs::create_dir_all(folder).map_err(|e| format!("cannot create the run folder: {e}"))?;
    std::fs::write(folder.join(".spiceinit"), spiceinit).map_err(|e| format!(".spiceinit: {e}"))?;
    std::fs::write(folder.join("deck.sp"), &job.deck).map_err(|e| format!("deck.sp: {e}"))?;
    let log = std::fs::File::create(folder.join("ngspice.log")).map_err(|e| format!("ngspice.log: {e}"))?;
    let status = Command::new(ngspice)
        .args(["-b", "deck.sp"])
        .current_dir(folder)
        .env("PDK", KIT_FOLDER)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(log.try_clone().map_err(|e| e.to_string())?)
        .stderr(log)
        .status()
        .map_err(|e| format!("cannot start {}: {e}", ngspice.display()))?;
    if !status.success() {
        return Err(format!("ngspice exited with {status}; see ngspice.log"));
    }
    Ok(())
}

/// One plot of an ASCII raw file
#[derive(Clone, Debug, PartialEq)]
pub struct Plot {
    pub name: String,
    pub variables: Vec<String>,
    /// values[variable][point]; a complex plot holds (re, im) pairs
    pub values: Vec<Vec<(f64, f64)>>,
    pub complex: bool,
}

impl Plot {
    /// Real parts of a variable
    pub fn real(&self, variable: &str) -> Result<Vec<f64>, String> {
        Ok(self.column(variable)?.iter().map(|v| v.0).collect())
    }

    pub fn column(&self, variable: &str) -> Result<&Vec<(f64, f64)>, String> {
        let index = self
            .variables
            .iter()
            .position(|v| v == variable)
            .ok_or_else(|| format!("plot '{}' has no variable {variable}", self.name))?;
        Ok(&self.values[index])
    }

    pub fn points(&self) -> usize {
        self.values.first().map(|v| v.len()).unwrap_or(0)
    }
}

/// Read every plot of an ASCII raw file
pub fn read_raw(path: &Path) -> Result<Vec<Plot>, String> {
    let shown = path.display();
    let text = std::fs::read_to_string(path).map_err(|e| format!("{shown}: cannot read the raw file: {e}"))?;
    let plots = parse_raw(&text).map_err(|e| format!("{shown}: {e}"))?;
    if plots.is_empty() {
        return Err(format!("{shown}: the raw file holds no plot"));
    }
    Ok(plots)
}

fn parse_raw(text: &str) -> Result<Vec<Plot>, String> {
    let mut lines = text.lines().enumerate().peekable();
    let mut plots = Vec::new();
    while lines.peek().is_some() {
        // read the header up to the values
        let mut name = String::new();
        let mut complex = false;
        let mut variable_count = None;
        let mut point_count = None;
        let mut variables = Vec::new();
        loop {
            let Some((number, line)) = lines.next() else {
                return Err("the raw file ends inside a header".to_string());
            };
            let line_error = |what: &str| format!("line {}: {what}", number + 1);
            if let Some(value) = line.strip_prefix("Plotname:") {
                name = value.trim().to_string();
            } else if let Some(value) = line.strip_prefix("Flags:") {
                complex = value.contains("complex");
            } else if let Some(value) = line.strip_prefix("No. Variables:") {
                variable_count = Some(value.trim().parse::<usize>().map_err(|_| line_error("bad variable count"))?);
            } else if let Some(value) = line.strip_prefix("No. Points:") {
                point_count = Some(value.trim().parse::<usize>().map_err(|_| line_error("bad point count"))?);
            } else if line.starts_with("Variables:") {
                let count = variable_count.ok_or_else(|| line_error("variables come before their count"))?;
                for _ in 0..count {
                    let (number, line) = lines.next().ok_or("the raw file ends inside its variable list")?;
                    let fields: Vec<&str> = line.split_whitespace().collect();
                    if fields.len() < 3 {
                        return Err(format!("line {}: bad variable line", number + 1));
                    }
                    variables.push(fields[1].to_string());
                }
            } else if line.starts_with("Values:") {
                break;
            } else if line.starts_with("Binary:") {
                return Err(line_error("the raw file is binary; quevra reads ASCII raw files"));
            }
        }
        let points = point_count.ok_or("a plot has no point count")?;
        if variables.is_empty() {
            return Err(format!("plot '{name}' has no variables"));
        }

        // read points, each an index then one value per variable
        let mut values = vec![Vec::with_capacity(points); variables.len()];
        let mut tokens: Vec<&str> = Vec::with_capacity(points * (variables.len() + 1));
        while tokens.len() < points * (variables.len() + 1) {
            let Some((_, line)) = lines.next() else {
                return Err(format!("plot '{name}' is cut short: {points} points were announced"));
            };
            tokens.extend(line.split_whitespace());
        }
        for point in 0..points {
            let base = point * (variables.len() + 1);
            if tokens[base].parse::<usize>() != Ok(point) {
                return Err(format!("plot '{name}': point {point} is out of order"));
            }
            for (k, column) in values.iter_mut().enumerate() {
                let token = tokens[base + 1 + k];
                column.push(parse_value(token, complex).ok_or_else(|| format!("plot '{name}': bad value {token} at point {point}"))?);
            }
        }
        plots.push(Plot { name, variables, values, complex });
        while lines.peek().is_some_and(|(_, l)| l.trim().is_empty()) {
            lines.next();
        }
    }
    Ok(plots)
}

fn parse_value(token: &str, complex: bool) -> Option<(f64, f64)> {
    let finite = |s: &str| s.parse::<f64>().ok().filter(|v| v.is_finite());
    if complex {
        let (re, im) = token.split_once(',')?;
        Some((finite(re)?, finite(im)?))
    } else {
        Some((finite(token)?, 0.0))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const REAL: &str = "Title: probe\nDate: today\nPlotname: DC transfer characteristic\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tv(v-sweep)\tvoltage\n\t1\ti(vd)\tcurrent\nValues:\n 0\t0.0e+00\n\t1.0e-06\n\n 1\t5.0e-01\n\t2.0e-06\n\n";
    const COMPLEX: &str = "Title: probe\nDate: today\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency grid=3\n\t1\ti(vd)\tcurrent\nValues:\n 0\t1.0e+09,0.0e+00\n\t-1.0e-03,2.0e-03\n\n";

    #[test]
    fn reads_real_and_complex_plots() {
        let plots = parse_raw(&format!("{REAL}{COMPLEX}")).unwrap();
        println!("read {} plots", plots.len());
        assert_eq!(plots.len(), 2);
        assert_eq!(plots[0].real("i(vd)").unwrap(), vec![1.0e-6, 2.0e-6]);
        assert_eq!(plots[1].column("i(vd)").unwrap()[0], (-1.0e-3, 2.0e-3));
        assert!(plots[1].complex);
    }

    #[test]
    fn refuses_cut_or_garbled_files() {
        let cut = &REAL[..REAL.len() - 12];
        let garbled = REAL.replace("2.0e-06", "2.0e-0x");
        let nan = REAL.replace("2.0e-06", "nan");
        for (what, text) in [("cut", cut.to_string()), ("garbled", garbled), ("nan", nan), ("empty", String::new())] {
            let result = parse_raw(&text);
            println!("{what}: {result:?}");
            assert!(result.is_err() || result.as_ref().is_ok_and(|p| p.is_empty()), "{what} was read");
        }
        assert!(parse_raw("").unwrap().is_empty());
    }
}
