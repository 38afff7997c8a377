// Polyphase filter at one frequency

use std::f64::consts::PI;
use std::ops::{Add, Div, Mul, Neg, Sub};

/// Complex number for nodal analysis
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct C64 {
    pub re: f64,
    pub im: f64,
}

impl C64 {
    pub const ZERO: C64 = C64 { re: 0.0, im: 0.0 };

    pub fn new(re: f64, im: f64) -> C64 {
        C64 { re, im }
    }

    pub fn abs(self) -> f64 {
        self.re.hypot(self.im)
    }

    pub fn arg_deg(self) -> f64 {
        self.im.atan2(self.re).to_degrees()
    }
}

impl Add for C64 {
    type Output = C64;
    fn add(self, o: C64) -> C64 {
        C64::new(self.re + o.re, self.im + o.im)
    }
}

impl Sub for C64 {
    type Output = C64;
    fn sub(self, o: C64) -> C64 {
        C64::new(self.re - o.re, self.im - o.im)
    }
}

impl Mul for C64 {
    type Output = C64;
    fn mul(self, o: C64) -> C64 {
        C64::new(self.re * o.re - self.im * o.im, self.re * o.im + self.im * o.re)
    }
}

impl Div for C64 {
    type Output = C64;
    fn div(self, o: C64) -> C64 {
        let d = o.re * o.re + o.im * o.im;
        C64::new((self.re * o.re + self.im * o.im) / d, (self.im * o.re - self.re * o.im) / d)
    }
}

impl Neg for C64 {
    type Output = C64;
    fn neg(self) -> C64 {
        C64::new(-self.re, -self.im)
    }
}

/// Solve Y v = i by Gaussian elimination with partial pivoting
pub fn solve(mut y: Vec<Vec<C64>>, mut i: Vec<C64>) -> Result<Vec<C64>, String> {
    let n = i.len();
    for k in 0..n {
        let pivot = (k..n).max_by(|&a, &b| y[a][k].abs().total_cmp(&y[b][k].abs())).expect("rows remain");
        if y[pivot][k].abs() < 1e-300 {
            return Err("the network has a floating node".to_string());
        }
        y.swap(k, pivot);
        i.swap(k, pivot);
        for r in k + 1..n {
            let factor = y[r][k] / y[k][k];
            for c in k..n {
                let term = factor * y[k][c];
                y[r][c] = y[r][c] - term;
            }
            let term = factor * i[k];
            i[r] = i[r] - term;
        }
    }
    let mut v = vec![C64::ZERO; n];
    for k in (0..n).rev() {
        let mut sum = i[k];
        for c in k + 1..n {
            sum = sum - y[k][c] * v[c];
        }
        v[k] = sum / y[k][k];
    }
    Ok(v)
}

/// Element values of the input network at one corner
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Filter {
    pub coupling_f: f64,
    pub bias_ohm: f64,
    pub r_ohm: [f64; 2],
    pub c_f: [f64; 2],
    /// Gate load on each output phase
    pub load_f: f64,
}

/// Outputs of the filter for 1 V differential at the input pins
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Response {
    /// The four output phases, in the order the filter produces them
    pub phases: [C64; 4],
    pub i: C64,
    pub q: C64,
}

impl Response {
    /// I/Q amplitude ratio in dB
    pub fn balance_db(&self) -> f64 {
        20.0 * (self.i.abs() / self.q.abs()).log10()
    }

    /// Phase of Q less phase of I, wrapped to (-180, 180]
    pub fn quadrature_deg(&self) -> f64 {
        (self.q / self.i).arg_deg()
    }
}

/// Two-stage RC polyphase filter behind coupling capacitors and bias resistors
///
/// The pins are driven at +0.5 V and -0.5 V. Each stage's output k takes a
/// resistor from input k and a capacitor from input k - 1. The first stage's
/// inputs are A, A, B, B, so it splits the differential input into quadrature.
/// I is output 0 less output 2, Q is output 1 less output 3.
pub fn respond(filter: &Filter, frequency_hz: f64) -> Result<Response, String> {
    respond_loaded(filter, frequency_hz, [C64::new(0.0, 0.0); 4])
}

/// Filter into a complex load admittance on each output phase, added to `load_f`
pub fn respond_loaded(filter: &Filter, frequency_hz: f64, loads: [C64; 4]) -> Result<Response, String> {
    let w = 2.0 * PI * frequency_hz;
    let g = |ohm: f64| C64::new(1.0 / ohm, 0.0);
    let b = |farad: f64| C64::new(0.0, w * farad);

    // nodes: A, B, first-stage outputs 2..6, second-stage outputs 6..10
    let n = 10;
    let mut y = vec![vec![C64::ZERO; n]; n];
    let mut i = vec![C64::ZERO; n];
    let branch = |y: &mut Vec<Vec<C64>>, a: usize, c: usize, admittance: C64| {
        y[a][a] = y[a][a] + admittance;
        y[c][c] = y[c][c] + admittance;
        y[a][c] = y[a][c] - admittance;
        y[c][a] = y[c][a] - admittance;
    };

    // couple the pins into A and B, bias them to AC ground
    for (node, pin) in [(0, 0.5), (1, -0.5)] {
        let yc = b(filter.coupling_f);
        y[node][node] = y[node][node] + yc + g(filter.bias_ohm);
        i[node] = i[node] + yc * C64::new(pin, 0.0);
    }

    // two stages
    let first_inputs = [0, 0, 1, 1];
    for stage in 0..2 {
        let inputs: [usize; 4] = if stage == 0 { first_inputs } else { [2, 3, 4, 5] };
        let base = 2 + 4 * stage;
        for k in 0..4 {
            branch(&mut y, base + k, inputs[k], g(filter.r_ohm[stage]));
            branch(&mut y, base + k, inputs[(k + 3) % 4], b(filter.c_f[stage]));
        }
    }

    // load the outputs with the gates
    for k in 6..10 {
        y[k][k] = y[k][k] + b(filter.load_f) + loads[k - 6];
    }

    let v = solve(y, i)?;
    let phases = [v[6], v[7], v[8], v[9]];
    Ok(Response { phases, i: phases[0] - phases[2], q: phases[1] - phases[3] })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ideal_stage_at_its_pole_splits_into_quadrature() {
        // one stage at its pole with a huge coupling capacitor and bias resistor:
        // outputs are V, -jV, -V, jV of 0.5 V, so I and Q are both 1 V and 90 degrees apart
        let r = 200.0;
        let c = 1.0 / (2.0 * PI * 2.4e9 * r);
        let filter = Filter { coupling_f: 1.0, bias_ohm: 1e12, r_ohm: [r, 1e-3], c_f: [c, 1e-21], load_f: 0.0 };
        let response = respond(&filter, 2.4e9).unwrap();
        println!("I {:?} Q {:?} balance {:.4} dB quadrature {:.3} deg", response.i, response.q, response.balance_db(), response.quadrature_deg());
        assert!((response.i.abs() - 1.0).abs() < 1e-6);
        assert!((response.q.abs() - 1.0).abs() < 1e-6);
        assert!((response.quadrature_deg().abs() - 90.0).abs() < 1e-6);
    }

    #[test]
    fn solver_matches_a_hand_divider() {
        // 1 V through 100 ohm into 1/(j w C) with w C = 0.01 S gives 1 / (1 + j)
        let y = vec![vec![C64::new(0.01, 0.01)]];
        let v = solve(y, vec![C64::new(0.01, 0.0)]).unwrap();
        println!("divider {:?}", v[0]);
        assert!((v[0].re - 0.5).abs() < 1e-12 && (v[0].im + 0.5).abs() < 1e-12);
    }

    #[test]
    fn loaded_filter_loses_gain() {
        let r = [1.0 / (2.0 * PI * 0.85 * 2.4e9 * 0.4e-12), 1.0 / (2.0 * PI * 1.18 * 2.4e9 * 0.4e-12)];
        let unloaded = Filter { coupling_f: 4e-12, bias_ohm: 4500.0, r_ohm: r, c_f: [0.4e-12; 2], load_f: 0.0 };
        let loaded = Filter { load_f: 150e-15, ..unloaded };
        let (a, b) = (respond(&unloaded, 2.4e9).unwrap(), respond(&loaded, 2.4e9).unwrap());
        println!("unloaded {:.3} dB, loaded {:.3} dB", 20.0 * a.i.abs().log10(), 20.0 * b.i.abs().log10());
        assert!(b.i.abs() < a.i.abs());
    }
}
