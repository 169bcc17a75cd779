// ------------------------------------------------------------------
// guard.rs    Constraint guard and search resolution
// ------------------------------------------------------------------

/// The guard is a share of the boundary's magnitude, so that the table value still fails
/// 30% short of itself wherever the boundary is far enough from zero.
pub const GUARD_SHARE: f64 = 0.10;

/// Sign-off disturbs the cell 30% of the table value's magnitude short of it.
pub const SHORT_SHARE: f64 = 0.30;

/// The search in ngspice stops at this resolution (ps).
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

/// Whether a guarded table value fails 30% short of itself by more than the search's
/// resolution. An entry for which this is false goes under `[models] differs`.
pub fn fails_short(boundary_ps: f64) -> bool {
    short_of(guarded(boundary_ps)) < boundary_ps - RESOLUTION_PS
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
}
