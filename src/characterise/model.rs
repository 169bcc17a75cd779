// ------------------------------------------------------------------
// model.rs    Characterised figures of a cell at one corner
// ------------------------------------------------------------------

/// A process, voltage and temperature corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    /// Liberty name, such as "tt_025C_1v80"
    pub name: String,
    /// Section of the kit's combined model library: tt, ss, ff, sf or fs
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

/// A lookup table in Liberty units: index_1 is input transition (ns), index_2 is the
/// total output load (pF) for delay, slew and power tables, or the related pin's
/// transition (ns) for constraint tables. values[i][j] belongs to index_1[i], index_2[j].
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TimingType {
    Combinational,
    RisingEdge,
    FallingEdge,
    SetupRising,
    HoldRising,
    SetupFalling,
    HoldFalling,
    RecoveryRising,
    RemovalRising,
    MinPulseWidth,
}

/// One timing group of an output or input pin.
#[derive(Clone, Debug, PartialEq)]
pub struct Timing {
    pub related_pin: String,
    pub timing_type: TimingType,
    pub sense: Option<Sense>,
    pub when: Option<String>,
    /// Delay and transition tables (ns), for delay arcs
    pub cell_rise: Option<Table>,
    pub cell_fall: Option<Table>,
    pub rise_transition: Option<Table>,
    pub fall_transition: Option<Table>,
    /// Constraint tables (ns), for setup, hold, recovery and removal
    pub rise_constraint: Option<Table>,
    pub fall_constraint: Option<Table>,
}

/// Internal energy of a pin (pJ), per output edge for an output, per input edge for an input.
#[derive(Clone, Debug, PartialEq)]
pub struct InternalPower {
    pub related_pin: Option<String>,
    pub rise_power: Table,
    pub fall_power: Table,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinDirection {
    Input,
    Output,
}

/// Liberty's pulse_clock kinds, for the outputs of a pulse generator.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PulseClock {
    RiseTriggeredHighPulse,
    RiseTriggeredLowPulse,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PinData {
    pub name: String,
    pub direction: PinDirection,
    pub clock: bool,
    /// Capacitance in pF, for inputs
    pub capacitance: Option<f64>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    /// Boolean function in Liberty syntax, for outputs
    pub function: Option<String>,
    pub max_capacitance: Option<f64>,
    /// Set on a pulse generator's outputs, which have no function
    pub pulse_clock: Option<PulseClock>,
    pub timing: Vec<Timing>,
    pub power: Vec<InternalPower>,
}

/// Leakage power (nW) in one input state, given as a Liberty "when" expression.
#[derive(Clone, Debug, PartialEq)]
pub struct Leakage {
    pub when: String,
    pub value: f64,
}

/// Edge-triggered or level-sensitive storage.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Storage {
    Flop,
    Latch,
}

/// A register's state statement. For a latch, `clocked_on` is the enable and `next_state`
/// the data input.
#[derive(Clone, Debug, PartialEq)]
pub struct Register {
    pub storage: Storage,
    pub state: String,
    pub state_inverted: String,
    pub clocked_on: String,
    pub next_state: String,
    pub clear: Option<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct CellData {
    pub name: String,
    /// Area in um2, equal to the LEF's
    pub area: f64,
    pub pins: Vec<PinData>,
    pub leakage: Vec<Leakage>,
    pub register: Option<Register>,
}

/// Everything characterised at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct LibraryData {
    pub corner: Corner,
    pub cells: Vec<CellData>,
}
