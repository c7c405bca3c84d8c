//! Characterisation grids

/// Index grid of the written Liberty tables
pub mod liberty {
    /// Input slews (ps, 10 to 90 %) of every timing table
    pub const SLEWS: [f64; 13] = [5.0, 7.5, 10.0, 15.0, 20.0, 30.0, 40.0, 60.0, 80.0, 120.0, 160.0, 240.0, 320.0];

    /// Output loads (fF) of every timing table
    pub const LOADS: [f64; 14] = [0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 69.12, 92.16];
}

/// Points of the arc comparison with ngspice
pub mod comparison {
    /// Input slews (ps) and loads (fF) of the comparison, light loads included
    pub const SLEWS: [f64; 4] = [5.0, 20.0, 80.0, 240.0];
    pub const LOADS: [f64; 4] = [0.72, 2.88, 11.52, 46.08];
}
