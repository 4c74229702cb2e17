//! Interpolation weights along one axis of a table, with their derivatives, for tensor-product
//! interpolation on (possibly non-uniform) grids. Outside the grid, values continue linearly
//! with the slope at the end (the weights at the end point plus the distance times the
//! derivative weights), so that Newton steps that leave the table still see a gradient.

/// Weights of up to four consecutive grid points starting at `base`.
#[derive(Clone, Copy, Debug)]
pub struct Weights {
    pub base: usize,
    pub n: usize,
    pub w: [f64; 4],
    pub dw: [f64; 4],
}

/// The interval `[x[i], x[i+1]]` holding `x` (clamped to the grid) and the distance outside it.
fn interval(grid: &[f64], x: f64) -> (usize, f64, f64) {
    let n = grid.len();
    let xc = x.clamp(grid[0], grid[n - 1]);
    let i = match grid.binary_search_by(|g| g.total_cmp(&xc)) {
        Ok(i) => i.min(n - 2),
        Err(i) => i.saturating_sub(1).min(n - 2),
    };
    (i, xc, x - xc)
}

/// Piecewise-linear weights (two points).
pub fn linear(grid: &[f64], x: f64) -> Weights {
    let (i, _, _) = interval(grid, x);
    let h = grid[i + 1] - grid[i];
    let t = (x - grid[i]) / h;
    Weights { base: i, n: 2, w: [1.0 - t, t, 0.0, 0.0], dw: [-1.0 / h, 1.0 / h, 0.0, 0.0] }
}

/// Cubic Hermite weights (four points) with slopes from local parabolas: C1 in `x`, exact for
/// quadratics.
pub fn cubic(grid: &[f64], x: f64) -> Weights {
    let n = grid.len();
    let (i, xc, out) = interval(grid, x);
    let h = grid[i + 1] - grid[i];
    let t = (xc - grid[i]) / h;
    let (t2, t3) = (t * t, t * t * t);
    let (h00, h10, h01, h11) = (2.0 * t3 - 3.0 * t2 + 1.0, t3 - 2.0 * t2 + t, -2.0 * t3 + 3.0 * t2, t3 - t2);
    let (d00, d10, d01, d11) = ((6.0 * t2 - 6.0 * t) / h, (3.0 * t2 - 4.0 * t + 1.0) / h, (-6.0 * t2 + 6.0 * t) / h, (3.0 * t2 - 2.0 * t) / h);
    // slot k holds grid point base + k, base = i - 1 (or i at the lower end)
    let base = i.saturating_sub(1);
    let mut w = [0.0; 4];
    let mut dw = [0.0; 4];
    let mut add = |j: usize, a: f64, b: f64| {
        w[j - base] += a;
        dw[j - base] += b;
    };
    // slope at point j: the derivative of the parabola through j and its two neighbours (the
    // two points on one side at the ends of the grid), exact for quadratics
    let slope = |j: usize| -> [(usize, f64); 3] {
        let c = j.clamp(1, n - 2);
        let (a, b) = (grid[c] - grid[c - 1], grid[c + 1] - grid[c]);
        let x = grid[j] - grid[c];
        // Lagrange basis derivatives at grid[c] + x for nodes c-1, c, c+1 (offsets -a, 0, b)
        [(c - 1, (2.0 * x - b) / (a * (a + b))), (c, (b - a - 2.0 * x) / (a * b)), (c + 1, (2.0 * x + a) / (b * (a + b)))]
    };
    add(i, h00, d00);
    add(i + 1, h01, d01);
    for (j, c) in slope(i) {
        add(j, h10 * h * c, d10 * h * c);
    }
    for (j, c) in slope(i + 1) {
        add(j, h11 * h * c, d11 * h * c);
    }
    if out != 0.0 {
        for k in 0..4 {
            w[k] += out * dw[k];
        }
    }
    let count = (n - base).min(4);
    Weights { base, n: count, w, dw }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn eval(grid: &[f64], f: impl Fn(f64) -> f64, wt: &Weights) -> (f64, f64) {
        let mut v = 0.0;
        let mut d = 0.0;
        for k in 0..wt.n {
            v += wt.w[k] * f(grid[wt.base + k]);
            d += wt.dw[k] * f(grid[wt.base + k]);
        }
        (v, d)
    }

    #[test]
    fn cubic_is_exact_for_quadratics_and_continues_linearly() {
        let grid = [0.0, 0.1, 0.15, 0.3, 0.5, 0.55, 0.9];
        let q = |x: f64| 2.0 - 3.0 * x + 5.0 * x * x;
        for x in [0.17, 0.31, 0.52] {
            let (v, d) = eval(&grid, q, &cubic(&grid, x));
            assert!((v - q(x)).abs() < 1e-12, "{x}: {v} vs {}", q(x));
            assert!((d - (-3.0 + 10.0 * x)).abs() < 1e-9, "{x}: slope {d}");
        }
        // at the grid points it passes through the values
        for &g in &grid {
            assert!((eval(&grid, |x| x.sin(), &cubic(&grid, g)).0 - g.sin()).abs() < 1e-12);
        }
        // outside: value at the end plus slope times distance
        let (v_end, d_end) = eval(&grid, q, &cubic(&grid, 0.9));
        let (v, d) = eval(&grid, q, &cubic(&grid, 1.0));
        assert!((v - (v_end + 0.1 * d_end)).abs() < 1e-12 && (d - d_end).abs() < 1e-12);
    }

    #[test]
    fn linear_interpolates_and_extrapolates() {
        let grid = [0.0, 1.0, 3.0];
        let f = |x: f64| 1.0 + 2.0 * x;
        for x in [-0.5, 0.3, 2.0, 4.0] {
            let (v, d) = eval(&grid, f, &linear(&grid, x));
            assert!((v - f(x)).abs() < 1e-12 && (d - 2.0).abs() < 1e-12, "{x}");
        }
    }
}
