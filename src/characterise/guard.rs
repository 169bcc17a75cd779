// ------------------------------------------------------------------
// guard.rs    Constraint guard and bisection
// ------------------------------------------------------------------

use crate::{fail, Result};

/// The guard is a share of the boundary's magnitude, so that the table value still fails
/// 30% short of itself wherever the boundary is far enough from zero.
pub const GUARD_SHARE: f64 = 0.10;

/// Sign-off disturbs the cell 30% of the table value's magnitude short of it.
pub const SHORT_SHARE: f64 = 0.30;

/// Bisection stops at this resolution (ps).
pub const RESOLUTION_PS: f64 = 0.5;

/// Table value of a constraint whose passing side lies towards larger values: the boundary
/// plus a guard of 10% of its magnitude.
pub fn guarded(boundary_ps: f64) -> f64 {
    boundary_ps + GUARD_SHARE * boundary_ps.abs()
}

/// The value 30% of its magnitude short of a table value, towards the failing side.
pub fn short_of(value_ps: f64) -> f64 {
    value_ps - SHORT_SHARE * value_ps.abs()
}

/// Whether a guarded table value fails 30% short of itself by more than the bisection's
/// resolution. An entry for which this is false goes under `[models] differs`.
pub fn fails_short(boundary_ps: f64) -> bool {
    short_of(guarded(boundary_ps)) < boundary_ps - RESOLUTION_PS
}

/// Finds the boundary between a failing `low` and a passing `high` to within the resolution.
/// `passes` is asked only inside the interval, and both ends are checked first.
pub fn bisect(mut low: f64, mut high: f64, mut passes: impl FnMut(f64) -> Result<bool>) -> Result<f64> {
    if !(low < high) {
        fail!("bisection needs low < high, not {} and {}", low, high);
    }
    if passes(low)? {
        fail!("the constraint already passes at {} ps, the low end of the search", low);
    }
    if !passes(high)? {
        fail!("the constraint still fails at {} ps, the high end of the search", high);
    }
    let mut steps = 0;
    while high - low > RESOLUTION_PS {
        steps += 1;
        if steps > 64 {
            fail!("bisection did not converge in 64 steps");
        }
        let middle = (low + high) / 2.0;
        if passes(middle)? {
            high = middle;
        } else {
            low = middle;
        }
    }
    Ok(high)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn guard_is_a_tenth_of_the_magnitude() {
        assert!((guarded(5.0) - 5.5).abs() < 1e-12);
        assert!((guarded(-30.0) - (-27.0)).abs() < 1e-12);
    }

    #[test]
    fn boundary_of_5_ps_fails_short() {
        // 5.5 ps in the table, 3.85 ps short of it, 1.15 ps inside the failing side
        assert!((short_of(guarded(5.0)) - 3.85).abs() < 1e-9);
        assert!(fails_short(5.0));
    }

    #[test]
    fn boundary_of_minus_30_ps_fails_short() {
        // -27 ps in the table, -35.1 ps short of it
        assert!((short_of(guarded(-30.0)) - (-35.1)).abs() < 1e-9);
        assert!(fails_short(-30.0));
    }

    #[test]
    fn boundaries_near_zero_go_under_differs() {
        assert!(!fails_short(1.0));
        assert!(!fails_short(-2.0));
        assert!(!fails_short(0.0));
        assert!(fails_short(2.5));
        assert!(fails_short(-3.5));
    }

    #[test]
    fn bisection_finds_the_boundary_from_either_side() {
        let boundary = 37.3;
        let found = bisect(-100.0, 200.0, |value| Ok(value >= boundary)).unwrap();
        assert!(found >= boundary && found - boundary <= RESOLUTION_PS, "{}", found);
        let boundary = -42.7;
        let found = bisect(-100.0, 200.0, |value| Ok(value >= boundary)).unwrap();
        assert!(found >= boundary && found - boundary <= RESOLUTION_PS, "{}", found);
    }

    #[test]
    fn bisection_refuses_a_bad_interval() {
        assert!(bisect(10.0, 10.0, |_| Ok(true)).is_err());
        assert!(bisect(0.0, 10.0, |_| Ok(true)).is_err());
        assert!(bisect(0.0, 10.0, |_| Ok(false)).is_err());
    }
}
