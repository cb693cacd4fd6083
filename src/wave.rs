// Waveform measurements

use anyhow::{bail, Context, Result};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Edge {
    Rising,
    Falling,
}

impl Edge {
    pub fn name(self) -> &'static str {
        match self {
            Edge::Rising => "rising",
            Edge::Falling => "falling",
        }
    }
}

/// A sampled signal over increasing time.
#[derive(Debug, Clone)]
pub struct Wave {
    pub name: String,
    pub time: Vec<f64>,
    pub value: Vec<f64>,
}

impl Wave {
    pub fn new(name: &str, time: Vec<f64>, value: Vec<f64>) -> Result<Wave> {
        if time.len() != value.len() {
            bail!("{name}: {} times but {} values", time.len(), value.len());
        }
        if time.len() < 2 {
            bail!("{name}: fewer than two points");
        }
        if let Some(index) = time.windows(2).position(|pair| !(pair[1] >= pair[0])) {
            bail!("{name}: time goes back at point {}", index + 1);
        }
        if time.iter().chain(&value).any(|x| !x.is_finite()) {
            bail!("{name}: a value is not a finite number");
        }
        Ok(Wave { name: name.to_string(), time, value })
    }

    /// Finds the first crossing of a level in one direction inside a window.
    pub fn crossing(&self, level: f64, edge: Edge, from: f64, to: f64) -> Result<f64> {
        for index in 1..self.time.len() {
            let (t0, t1) = (self.time[index - 1], self.time[index]);
            if t1 < from || t0 > to {
                continue;
            }
            let (v0, v1) = (self.value[index - 1], self.value[index]);
            let crosses = match edge {
                Edge::Rising => v0 < level && v1 >= level,
                Edge::Falling => v0 > level && v1 <= level,
            };
            if !crosses {
                continue;
            }
            let time = t0 + (level - v0) / (v1 - v0) * (t1 - t0);
            if time >= from && time <= to {
                return Ok(time);
            }
        }
        bail!("{} never crosses {:.4} V {} between {:.4} and {:.4} ns", self.name, level, edge.name(), from * 1e9, to * 1e9)
    }

    /// Measures the time between two levels of one edge inside a window.
    pub fn transition(&self, low: f64, high: f64, edge: Edge, from: f64, to: f64) -> Result<f64> {
        if !(high > low) {
            bail!("{}: transition levels {low} and {high} are not in order", self.name);
        }
        let (first, second) = match edge {
            Edge::Rising => (low, high),
            Edge::Falling => (high, low),
        };
        let start = self.crossing(first, edge, from, to)?;
        let end = self.crossing(second, edge, start, to)?;
        Ok(end - start)
    }

    pub fn at(&self, time: f64) -> Result<f64> {
        let (first, last) = (self.time[0], self.time[self.time.len() - 1]);
        if time < first || time > last {
            bail!("{}: time {:.4} ns is outside the run ({:.4} to {:.4} ns)", self.name, time * 1e9, first * 1e9, last * 1e9);
        }
        let index = self.time.partition_point(|&t| t < time).max(1);
        let (t0, t1) = (self.time[index - 1], self.time[index]);
        let (v0, v1) = (self.value[index - 1], self.value[index]);
        Ok(if t1 > t0 { v0 + (time - t0) / (t1 - t0) * (v1 - v0) } else { v1 })
    }

    /// Integrates over a window by the trapezoid rule.
    pub fn integral(&self, from: f64, to: f64) -> Result<f64> {
        if !(to > from) {
            bail!("{}: integration window {from} to {to} is empty", self.name);
        }
        let mut points = vec![(from, self.at(from)?)];
        for (time, value) in self.time.iter().zip(&self.value) {
            if *time > from && *time < to {
                points.push((*time, *value));
            }
        }
        points.push((to, self.at(to)?));
        Ok(points.windows(2).map(|pair| 0.5 * (pair[0].1 + pair[1].1) * (pair[1].0 - pair[0].0)).sum())
    }
}

/// Reads the columns that ngspice's wrdata writes with one time scale and a header.
pub fn read_wrdata(text: &str, names: &[&str]) -> Result<Vec<Wave>> {
    let mut lines = text.lines().filter(|line| !line.trim().is_empty());
    let header: Vec<&str> = lines.next().context("the waveform file is empty")?.split_whitespace().collect();
    let expected: Vec<&str> = std::iter::once("time").chain(names.iter().copied()).collect();
    if header != expected {
        bail!("waveform header is '{}', expected '{}'", header.join(" "), expected.join(" "));
    }
    let mut columns = vec![Vec::new(); expected.len()];
    for (number, line) in lines.enumerate() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.len() != expected.len() {
            bail!("waveform line {} has {} fields, expected {}: '{line}'", number + 2, fields.len(), expected.len());
        }
        for (column, field) in columns.iter_mut().zip(&fields) {
            column.push(field.parse::<f64>().with_context(|| format!("waveform line {}: '{field}' is not a number", number + 2))?);
        }
    }
    let time = columns.remove(0);
    names.iter().zip(columns).map(|(name, values)| Wave::new(name, time.clone(), values)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    const NS: f64 = 1e-9;

    // a ramp from 0 to 1.2 V between 1 and 2 ns, sampled every 10 ps
    fn ramp(edge: Edge) -> Wave {
        let time: Vec<f64> = (0..=300).map(|step| step as f64 * 0.01 * NS).collect();
        let value = time
            .iter()
            .map(|&t| {
                let share = ((t - 1.0 * NS) / NS).clamp(0.0, 1.0);
                1.2 * if edge == Edge::Rising { share } else { 1.0 - share }
            })
            .collect();
        Wave::new("v(y)", time, value).unwrap()
    }

    #[test]
    fn finds_crossings_of_both_edges() {
        let rising = ramp(Edge::Rising);
        assert!((rising.crossing(0.6, Edge::Rising, 0.0, 3.0 * NS).unwrap() - 1.5 * NS).abs() < 1e-15);
        let falling = ramp(Edge::Falling);
        assert!((falling.crossing(0.6, Edge::Falling, 0.0, 3.0 * NS).unwrap() - 1.5 * NS).abs() < 1e-15);
    }

    #[test]
    fn refuses_the_other_edge() {
        let error = ramp(Edge::Rising).crossing(0.6, Edge::Falling, 0.0, 3.0 * NS).unwrap_err();
        assert!(error.to_string().contains("never crosses 0.6000 V falling"), "{error}");
        assert!(ramp(Edge::Falling).crossing(0.6, Edge::Rising, 0.0, 3.0 * NS).is_err());
    }

    #[test]
    fn keeps_to_the_window() {
        let rising = ramp(Edge::Rising);
        // crossing at 1.5 ns: a window ending 1 ps before it misses it, one starting 1 ps after it too
        assert!(rising.crossing(0.6, Edge::Rising, 0.0, 1.499 * NS).is_err());
        assert!(rising.crossing(0.6, Edge::Rising, 1.501 * NS, 3.0 * NS).is_err());
        assert!(rising.crossing(0.6, Edge::Rising, 1.499 * NS, 1.501 * NS).is_ok());
    }

    #[test]
    fn measures_transitions() {
        // 20 to 80 % of a 1 ns ramp is 0.6 ns
        let rising = ramp(Edge::Rising).transition(0.24, 0.96, Edge::Rising, 0.0, 3.0 * NS).unwrap();
        assert!((rising - 0.6 * NS).abs() < 1e-15, "{rising}");
        let falling = ramp(Edge::Falling).transition(0.24, 0.96, Edge::Falling, 0.0, 3.0 * NS).unwrap();
        assert!((falling - 0.6 * NS).abs() < 1e-15, "{falling}");
        assert!(ramp(Edge::Rising).transition(0.24, 0.96, Edge::Falling, 0.0, 3.0 * NS).is_err());
        // an edge cut by the window's end
        assert!(ramp(Edge::Rising).transition(0.24, 0.96, Edge::Rising, 0.0, 1.79 * NS).is_err());
    }

    #[test]
    fn fails_on_a_flat_wave() {
        let flat = Wave::new("v(y)", vec![0.0, NS], vec![1.2, 1.2]).unwrap();
        let error = flat.crossing(0.6, Edge::Falling, 0.0, NS).unwrap_err().to_string();
        assert!(error.contains("v(y) never crosses"), "{error}");
    }

    #[test]
    fn integrates_a_ramp() {
        // area under the 0 to 1.2 V ramp from 1 to 2 ns is 0.6 V ns, plus 1.2 V ns after it
        let area = ramp(Edge::Rising).integral(0.5 * NS, 3.0 * NS).unwrap();
        assert!((area - 1.8 * NS).abs() < 1e-15, "{area}");
        assert!(ramp(Edge::Rising).integral(0.0, 3.5 * NS).is_err());
    }

    #[test]
    fn reads_wrdata() {
        let text = " time v(a) v(y)\n 0.0 0.0 1.2\n 1e-9 1.2 0.0\n";
        let waves = read_wrdata(text, &["v(a)", "v(y)"]).unwrap();
        assert_eq!(waves[1].value, vec![1.2, 0.0]);
        assert!(read_wrdata(text, &["v(a)", "v(x)"]).is_err());
        assert!(read_wrdata(" time v(a) v(y)\n 0.0 0.0 1.2\n 1e-9 1.2 nan?\n", &["v(a)", "v(y)"]).is_err());
        assert!(read_wrdata(" time v(a) v(y)\n 0.0 0.0 1.2\n 1e-9 1.2\n", &["v(a)", "v(y)"]).is_err());
        assert!(read_wrdata("", &["v(a)"]).is_err());
        assert!(Wave::new("v(a)", vec![0.0, 2.0, 1.0], vec![0.0; 3]).is_err());
    }
}
