# Bad calls of quevra char, read by tests/char_input.rs
#
# The test adds `--out {out}` to every call. In args, words and scripts,
# {out} is that folder and {cases} is tests/cases/char. Every word must
# appear on stderr. A case with fake_ngspice runs that shell script as
# ngspice, placed first on PATH. A case with empty_path runs with PATH
# naming only an empty folder. A case with out_under_file places --out
# below a regular file.

[[case]]
name = "unknown_device_is_refused"
args = ["--device", "nokit_nmos", "--corners", "mos_tt", "--temps", "27", "--lengths", "0.13", "--workers", "1"]
words = ["nokit_nmos"]

[[case]]
name = "unknown_corner_is_refused"
args = ["--device", "sg13_lv_nmos", "--corners", "mos_xx", "--temps", "27", "--lengths", "0.13", "--workers", "1"]
words = ["mos_xx"]

[[case]]
name = "temperature_below_range_is_refused"
args = ["--device", "sg13_lv_nmos", "--corners", "mos_tt", "--temps=-55.5", "--lengths", "0.13", "--workers", "1"]
words = ["-55.5"]

[[case]]
name = "temperature_above_range_is_refused"
args = ["--device", "sg13_lv_nmos", "--corners", "mos_tt", "--temps", "150.5", "--lengths", "0.13", "--workers", "1"]
words = ["150.5"]

# Root writes into a read-only folder, so only a file as parent is tried.
[[case]]
name = "out_below_a_file_is_refused"
args = ["--device", "sg13_lv_nmos", "--corners", "mos_tt", "--temps", "27", "--lengths", "0.13", "--workers", "1"]
out_under_file = true
words = ["{out}"]

[[case]]
name = "missing_ngspice_is_refused"
args = ["--device", "sg13_lv_nmos", "--corners", "mos_tt", "--temps", "27", "--lengths", "0.13", "--workers", "1"]
empty_path = true
words = ["ngspice"]

[[case]]
name = "failing_ngspice_is_refused"
args = ["--device", "sg13_lv_nmos", "--corners", "mos_tt", "--temps", "27", "--lengths", "0.13", "--workers", "1"]
fake_ngspice = "exit 3"
words = ["{out}/runs/worker0", "exit status: 3"]

[[case]]
name = "empty_raw_files_are_refused"
args = ["--device", "sg13_lv_nmos", "--corners", "mos_tt", "--temps", "27", "--lengths", "0.13", "--workers", "1"]
fake_ngspice = ": > vsb0.raw; : > vsb1.raw; : > vsb2.raw"
words = ["{out}/runs/worker0/vsb0.raw", "no plot"]

[[case]]
name = "truncated_raw_files_are_refused"
args = ["--device", "sg13_lv_nmos", "--corners", "mos_tt", "--temps", "27", "--lengths", "0.13", "--workers", "1"]
fake_ngspice = "for k in 0 1 2; do cp '{cases}/truncated.raw' vsb$k.raw; done"
words = ["{out}/runs/worker0/vsb0.raw", "cut short"]
