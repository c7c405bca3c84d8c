//! Liberty writer

use crate::catalogue::grid::liberty::{LOADS, SLEWS};
use crate::catalogue::logic::Expr;
use crate::model::arc::{Timing, arc_timing, bound};
use crate::model::driver::CellModel;
use crate::model::syntax::{Group, format_number};
use crate::model::table::Table;
use anyhow::{Context, Result, ensure};

/// Share of the arc bound that interpolation between grid points may use
pub const REFINE_SHARE: f64 = 0.25;

/// Rounds of midpoint insertion
pub const REFINE_PASSES: usize = 3;

/// Timing tables of one pin: (cell_rise, rise_transition, cell_fall, fall_transition)
pub struct PinTables {
    pub pin: String,
    pub sense: &'static str,
    pub rise: Option<(Table, Table)>,
    pub fall: Option<(Table, Table)>,
}

/// Delays and slews of one pin on a grid, row-major over (slew, load)
pub struct PinValues {
    pub pin: String,
    pub sense: &'static str,
    pub rise: Option<(Vec<f64>, Vec<f64>)>,
    pub fall: Option<(Vec<f64>, Vec<f64>)>,
}

/// Build the tables of every related pin, taking the slowest side state at each point.
pub fn pin_tables(model: &CellModel, slews: &[f64], loads: &[f64]) -> Result<Vec<PinTables>> {
    tables_kept(model, slews, loads, &mut Solved::default())
}

fn tables_kept(model: &CellModel, slews: &[f64], loads: &[f64], solved: &mut Solved) -> Result<Vec<PinTables>> {
    let table = |values: Vec<f64>| Table::new(vec![slews.to_vec(), loads.to_vec()], values);
    let pack = |slot: Option<(Vec<f64>, Vec<f64>)>| -> Result<Option<(Table, Table)>> {
        slot.map(|(delays, transitions)| Ok((table(delays)?, table(transitions)?))).transpose()
    };
    pin_values_kept(model, slews, loads, solved)?
        .into_iter()
        .map(|values| Ok(PinTables { pin: values.pin, sense: values.sense, rise: pack(values.rise)?, fall: pack(values.fall)? }))
        .collect()
}

/// Solved points of one cell by arc, input edge, slew and load, so that a refined grid
/// solves only its new points
#[derive(Default)]
struct Solved {
    points: std::collections::HashMap<(usize, bool, u64, u64), Timing>,
}

/// Solve every related pin at each (slew, load), taking the slowest side state at each point.
pub fn pin_values(model: &CellModel, slews: &[f64], loads: &[f64]) -> Result<Vec<PinValues>> {
    pin_values_kept(model, slews, loads, &mut Solved::default())
}

fn pin_values_kept(model: &CellModel, slews: &[f64], loads: &[f64], solved: &mut Solved) -> Result<Vec<PinValues>> {
    let expr = Expr::parse(&model.function)?;
    let mut pins: Vec<String> = Vec::new();
    for arc in &model.arcs {
        if !pins.contains(&arc.pin) {
            pins.push(arc.pin.clone());
        }
    }
    let mut result = Vec::new();
    for pin in pins {
        let sense = expr.sense(&pin)?.liberty();
        let mut rise: Option<(Vec<f64>, Vec<f64>)> = None;
        let mut fall: Option<(Vec<f64>, Vec<f64>)> = None;
        for (index, arc) in model.arcs.iter().enumerate().filter(|(_, arc)| arc.pin == pin) {
            for input_rises in [true, false] {
                let output_rises = expr.output_rises(&pin, &arc.side)? == input_rises;
                let mut delays = Vec::with_capacity(slews.len() * loads.len());
                let mut transitions = Vec::with_capacity(slews.len() * loads.len());
                for &slew in slews {
                    for &load in loads {
                        let key = (index, input_rises, slew.to_bits(), load.to_bits());
                        let timing = match solved.points.get(&key) {
                            Some(&timing) => timing,
                            None => {
                                let timing = arc_timing(arc, model.voltage, input_rises, output_rises, slew, load)
                                    .with_context(|| format!("{} {}", model.cell, arc.when()))?;
                                solved.points.insert(key, timing);
                                timing
                            }
                        };
                        delays.push(timing.delay);
                        transitions.push(timing.slew);
                    }
                }
                let slot = if output_rises { &mut rise } else { &mut fall };
                match slot {
                    None => *slot = Some((delays, transitions)),
                    Some((worst_delays, worst_transitions)) => {
                        for index in 0..delays.len() {
                            worst_delays[index] = worst_delays[index].max(delays[index]);
                            worst_transitions[index] = worst_transitions[index].max(transitions[index]);
                        }
                    }
                }
            }
        }
        result.push(PinValues { pin, sense, rise, fall });
    }
    Ok(result)
}

/// Refine each cell's grid and solve its tables, cells shared among `workers` threads
pub fn cell_tables(models: Vec<CellModel>, workers: usize) -> Result<Vec<(CellModel, Vec<PinTables>)>> {
    let results = crate::threads::map(&models, workers, |_, model| {
        refine_grid(model, &SLEWS, &LOADS, REFINE_SHARE, REFINE_PASSES)
            .map(|refined| refined.tables)
            .with_context(|| format!("tables of {}", model.cell))
    });
    models.into_iter().zip(results).map(|(model, result)| Ok((model, result?))).collect()
}

/// Header data of one library
pub struct LibraryHeader<'a> {
    pub name: &'a str,
    pub corner: &'a str,
    pub process: &'a str,
    pub voltage: f64,
    pub temperature: f64,
}

/// Write a whole library from cell models
pub fn library(header: &LibraryHeader, cells: &[(CellModel, Vec<PinTables>)]) -> Result<String> {
    ensure!(!cells.is_empty(), "library {} has no cells", header.name);
    let mut library = Group::new("library", vec![header.name.to_string()]);
    let mut comment = format!(
        "Generated by zephrc liberty from zephrc's own ngspice characterisation at {}",
        header.corner
    );
    if header.temperature > 125.0 {
        comment.push_str(&format!(
            "; {} C is extrapolated, above the 125 C range of the kit's models and tables",
            header.temperature
        ));
    }
    library.push_simple("comment", comment);
    library.push_simple("delay_model", "table_lookup");
    library.push_simple("time_unit", "1ps");
    library.push_simple("voltage_unit", "1V");
    library.push_simple("current_unit", "1mA");
    library.push_simple("pulling_resistance_unit", "1kohm");
    library.push_simple("leakage_power_unit", "1pW");
    library.push_complex("capacitive_load_unit", vec!["1".into(), "ff".into()]);
    library.push_complex("voltage_map", vec!["VDD".into(), format_number(header.voltage)]);
    library.push_complex("voltage_map", vec!["VSS".into(), "0".into()]);
    for (name, value) in [
        ("input_threshold_pct_rise", 50.0),
        ("input_threshold_pct_fall", 50.0),
        ("output_threshold_pct_rise", 50.0),
        ("output_threshold_pct_fall", 50.0),
        ("slew_lower_threshold_pct_rise", 10.0),
        ("slew_lower_threshold_pct_fall", 10.0),
        ("slew_upper_threshold_pct_rise", 90.0),
        ("slew_upper_threshold_pct_fall", 90.0),
        ("slew_derate_from_library", 1.0),
        ("nom_process", 1.0),
    ] {
        library.push_simple(name, format_number(value));
    }
    library.push_simple("nom_temperature", format_number(header.temperature));
    library.push_simple("nom_voltage", format_number(header.voltage));
    let mut templates: Vec<(Vec<f64>, Vec<f64>)> = Vec::new();
    for (model, tables) in cells {
        let (delay, _) = tables
            .first()
            .and_then(|pin| pin.rise.as_ref().or(pin.fall.as_ref()))
            .with_context(|| format!("{} has no timing table", model.cell))?;
        let axes = (delay.axes[0].clone(), delay.axes[1].clone());
        if !templates.contains(&axes) {
            templates.push(axes);
        }
    }
    let largest_slew = templates.iter().map(|(slews, _)| *slews.last().unwrap()).fold(0.0, f64::max);
    library.push_simple("default_max_transition", format_number(largest_slew));
    let mut conditions = Group::new("operating_conditions", vec![header.corner.to_string()]);
    conditions.push_simple("process", "1");
    conditions.push_simple("temperature", format_number(header.temperature));
    conditions.push_simple("voltage", format_number(header.voltage));
    library.push_group(conditions);
    library.push_simple("default_operating_conditions", header.corner.to_string());

    let template_name = |index: usize| format!("delay_template_{}", index + 1);
    for (index, (slews, loads)) in templates.iter().enumerate() {
        let mut template = Group::new("lu_table_template", vec![template_name(index)]);
        template.push_simple("variable_1", "input_net_transition");
        template.push_simple("variable_2", "total_output_net_capacitance");
        template.push_complex("index_1", vec![join(slews)]);
        template.push_complex("index_2", vec![join(loads)]);
        library.push_group(template);
    }

    for (model, tables) in cells {
        let (delay, _) = tables[0].rise.as_ref().or(tables[0].fall.as_ref()).unwrap();
        let axes = (delay.axes[0].clone(), delay.axes[1].clone());
        let index = templates.iter().position(|known| *known == axes).unwrap();
        library.push_group(cell_group(model, tables, &template_name(index), &axes.1)?);
    }
    Ok(format!(
        "/* {} at {}, written by zephrc liberty */\n{}",
        header.name,
        header.corner,
        library.write()
    ))
}

fn cell_group(model: &CellModel, tables: &[PinTables], template: &str, loads: &[f64]) -> Result<Group> {
    let mut cell = Group::new("cell", vec![model.cell.clone()]);
    cell.push_simple("area", format_number(model.area));
    for (name, kind) in [("VDD", "primary_power"), ("VSS", "primary_ground")] {
        let mut pin = Group::new("pg_pin", vec![name.to_string()]);
        pin.push_simple("voltage_name", name);
        pin.push_simple("pg_type", kind);
        cell.push_group(pin);
    }
    for input in &model.inputs {
        let mut pin = Group::new("pin", vec![input.name.clone()]);
        pin.push_simple("direction", "input");
        pin.push_simple("related_power_pin", "VDD");
        pin.push_simple("related_ground_pin", "VSS");
        let average = 0.5 * (input.rise_capacitance + input.fall_capacitance);
        pin.push_simple("capacitance", format_number(average));
        pin.push_simple("rise_capacitance", format_number(input.rise_capacitance));
        pin.push_simple("fall_capacitance", format_number(input.fall_capacitance));
        cell.push_group(pin);
    }
    let mut output = Group::new("pin", vec![model.output.clone()]);
    output.push_simple("direction", "output");
    output.push_simple("function", model.function.clone());
    output.push_simple("related_power_pin", "VDD");
    output.push_simple("related_ground_pin", "VSS");
    output.push_simple("max_capacitance", format_number(*loads.last().unwrap()));
    for pin_tables in tables {
        let mut timing = Group::new("timing", vec![]);
        timing.push_simple("related_pin", pin_tables.pin.clone());
        timing.push_simple("timing_sense", pin_tables.sense);
        timing.push_simple("timing_type", "combinational");
        let kinds = [("cell_rise", "rise_transition", &pin_tables.rise), ("cell_fall", "fall_transition", &pin_tables.fall)];
        for (delay_name, slew_name, slot) in kinds {
            let (delay, slew) = slot
                .as_ref()
                .with_context(|| format!("{} pin {} has no {delay_name} arc", model.cell, pin_tables.pin))?;
            timing.push_group(Group::from_table(delay_name, vec![template.to_string()], delay));
            timing.push_group(Group::from_table(slew_name, vec![template.to_string()], slew));
        }
        output.push_group(timing);
    }
    cell.push_group(output);
    Ok(cell)
}

fn join(values: &[f64]) -> String {
    values.iter().map(|value| format_number(*value)).collect::<Vec<_>>().join(", ")
}

/// Worst error between grid points, as a share of the arc bound (5 % or 2 ps)
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct BetweenError {
    pub ratio: f64,
    pub slew: f64,
    pub load: f64,
    pub table_ps: f64,
    pub solver_ps: f64,
}

/// Grid of one cell's tables, with midpoints added wherever interpolation misses
/// `share` of the bound, for at most `passes` rounds.
pub fn refine_grid(model: &CellModel, slews: &[f64], loads: &[f64], share: f64, passes: usize) -> Result<Refined> {
    let (mut slews, mut loads) = (slews.to_vec(), loads.to_vec());
    let mut solved = Solved::default();
    let started = std::time::Instant::now();
    for pass in 0..=passes {
        let tables = tables_kept(model, &slews, &loads, &mut solved)?;
        let mut split_slew = vec![false; slews.len() - 1];
        let mut split_load = vec![false; loads.len() - 1];
        let mut worst = BetweenError::default();
        for (interval, pair) in slews.windows(2).enumerate() {
            let middle = round_grid(0.5 * (pair[0] + pair[1]));
            let errors = errors_kept(model, &tables, &[middle], &loads, &mut solved)?;
            split_slew[interval] = errors.ratio > share;
            worst = worse(worst, errors);
        }
        for (interval, pair) in loads.windows(2).enumerate() {
            let middle = round_grid(0.5 * (pair[0] + pair[1]));
            let errors = errors_kept(model, &tables, &slews, &[middle], &mut solved)?;
            split_load[interval] = errors.ratio > share;
            worst = worse(worst, errors);
        }
        eprintln!(
            "  {} pass {pass}: {}x{} points, worst between points {:.2} of the bound at slew {} ps, load {} fF",
            model.cell,
            slews.len(),
            loads.len(),
            worst.ratio,
            worst.slew,
            worst.load
        );
        if pass == passes || !(split_slew.contains(&true) || split_load.contains(&true)) {
            let elapsed = started.elapsed().as_secs_f64();
            let count = solved.points.len();
            eprintln!(
                "  {}: {} in {elapsed:.2} s on one thread, {:.2} ms each",
                model.cell,
                crate::count(count, "lumped-load solve"),
                1e3 * elapsed / count.max(1) as f64
            );
            return Ok(Refined { slews, loads, worst, tables });
        }
        slews = split(&slews, &split_slew);
        loads = split(&loads, &split_load);
    }
    unreachable!("the last pass returns")
}

/// A cell's final grid, the worst error between its points, and its tables on that grid
pub struct Refined {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub worst: BetweenError,
    pub tables: Vec<PinTables>,
}

fn worse(left: BetweenError, right: BetweenError) -> BetweenError {
    if right.ratio > left.ratio { right } else { left }
}

fn split(axis: &[f64], flags: &[bool]) -> Vec<f64> {
    let mut result = vec![axis[0]];
    for (interval, flag) in flags.iter().enumerate() {
        if *flag {
            result.push(round_grid(0.5 * (axis[interval] + axis[interval + 1])));
        }
        result.push(axis[interval + 1]);
    }
    result
}

fn round_grid(value: f64) -> f64 {
    (value * 1e4).round() / 1e4
}

/// Interpolated tables against the solver at the given points, worst ratio to the bound
pub fn between_errors(model: &CellModel, tables: &[PinTables], slews: &[f64], loads: &[f64]) -> Result<BetweenError> {
    errors_kept(model, tables, slews, loads, &mut Solved::default())
}

fn errors_kept(model: &CellModel, tables: &[PinTables], slews: &[f64], loads: &[f64], kept: &mut Solved) -> Result<BetweenError> {
    let direct = pin_values_kept(model, slews, loads, kept)?;
    let mut worst = BetweenError::default();
    for (table, solved) in tables.iter().zip(&direct) {
        for (grid, exact) in [(&table.rise, &solved.rise), (&table.fall, &solved.fall)] {
            let (Some((grid_delay, grid_slew)), Some((exact_delay, exact_slew))) = (grid, exact) else {
                continue;
            };
            for (grid_table, exact_table) in [(grid_delay, exact_delay), (grid_slew, exact_slew)] {
                for (index, &slew) in slews.iter().enumerate() {
                    for (column, &load) in loads.iter().enumerate() {
                        let solver_ps = exact_table[index * loads.len() + column];
                        let table_ps = grid_table.at(&[slew, load])?;
                        let ratio = (table_ps - solver_ps).abs() / bound(solver_ps);
                        worst = worse(worst, BetweenError { ratio, slew, load, table_ps, solver_ps });
                    }
                }
            }
        }
    }
    Ok(worst)
}

/// Worst difference of one cell's timing tables from a reference library
#[derive(Clone, Debug, PartialEq)]
pub struct CellDifference {
    pub cell: String,
    /// Table kind and related pin of the worst entry, such as "cell_rise A", empty when no entry was compared
    pub table: String,
    pub worst: BetweenError,
    /// Reference entries compared, and those outside the other table's slew and load range
    pub compared: usize,
    pub outside: usize,
}

/// Check that a timing table's template indexes input slew, then output load
fn slew_by_load(library: &crate::model::syntax::Group, table: &crate::model::syntax::Group, source: &str) -> Result<()> {
    let name = table.args.first().with_context(|| format!("{source}:{}: table {} names no template", table.line, table.kind))?;
    let template = library
        .group("lu_table_template", name)
        .with_context(|| format!("{source}:{}: table {} uses template {name}, which the library does not define", table.line, table.kind))?;
    let variables = [template.simple("variable_1"), template.simple("variable_2"), template.simple("variable_3")];
    ensure!(
        variables == [Some("input_net_transition"), Some("total_output_net_capacitance"), None],
        "{source}:{}: template {name} is not indexed by input_net_transition and then total_output_net_capacitance, so its tables are not compared",
        template.line
    );
    Ok(())
}

/// Cells of two libraries compared, and the cells that only one of them holds
#[derive(Clone, Debug, PartialEq)]
pub struct LibraryComparison {
    pub cells: Vec<CellDifference>,
    pub only_reference: Vec<String>,
    pub only_other: Vec<String>,
}

/// Compare every timing table of the cells that both libraries hold, at the reference's grid
/// points that lie within the other table's range, as a share of the arc bound. Points outside
/// it are counted, not extrapolated. Each library comes as its file name and text, and every
/// error names the file it concerns. Within a cell that both hold, a pin or table that `other`
/// lacks is an error, and so are unequal time or capacitance units.
pub fn compare_libraries(reference: (&str, &str), other: (&str, &str)) -> Result<LibraryComparison> {
    use crate::model::syntax::{Group, located, parse};
    let (reference_name, other_name) = (reference.0, other.0);
    let reference = parse(reference.1, reference_name)?;
    let other = parse(other.1, other_name)?;
    let in_reference = |error: anyhow::Error| located(reference_name, &error);
    let in_other = |error: anyhow::Error| located(other_name, &error);

    // both in the same units
    let unit = |library: &Group, name: &str| -> String {
        match (library.simple(name), library.complex(name)) {
            (Some(value), _) => value.to_string(),
            (None, Some(values)) => values.join(","),
            (None, None) => "none given".to_string(),
        }
    };
    for name in ["time_unit", "capacitive_load_unit"] {
        let (mine, theirs) = (unit(&reference, name), unit(&other, name));
        ensure!(mine == theirs, "{reference_name} has {name} {mine} and {other_name} has {name} {theirs}, so their tables cannot be compared");
    }

    // cells by name in each
    let names = |library: &Group, source: &str| -> Result<Vec<String>> {
        library
            .groups("cell")
            .map(|cell| cell.args.first().cloned().with_context(|| format!("{source}:{}: cell without a name", cell.line)))
            .collect()
    };
    let (reference_cells, other_cells) = (names(&reference, reference_name)?, names(&other, other_name)?);
    let only_reference: Vec<String> = reference_cells.iter().filter(|name| !other_cells.contains(name)).cloned().collect();
    let only_other: Vec<String> = other_cells.iter().filter(|name| !reference_cells.contains(name)).cloned().collect();

    let mut cells = Vec::new();
    for cell in reference.groups("cell").filter(|cell| other_cells.contains(&cell.args[0])) {
        let name = &cell.args[0];
        let twin = other.require_group("cell", name).map_err(in_other)?;
        let mut worst = CellDifference { cell: name.clone(), table: String::new(), worst: BetweenError::default(), compared: 0, outside: 0 };
        for pin in cell.groups("pin").filter(|pin| pin.simple("direction") == Some("output")) {
            let twin_pin = twin.require_group("pin", &pin.args[0]).map_err(in_other)?;
            for timing in pin.groups("timing") {
                let related = timing.require_simple("related_pin").map_err(in_reference)?;
                let twin_timing = twin_pin
                    .groups("timing")
                    .find(|candidate| candidate.simple("related_pin") == Some(related))
                    .with_context(|| format!("{other_name}:{}: {name} has no timing from {related}", twin_pin.line))?;
                for kind in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"] {
                    let Some(group) = timing.groups(kind).next() else { continue };
                    slew_by_load(&reference, group, reference_name)?;
                    let table = group.table().map_err(in_reference)?;
                    let twin_group = twin_timing
                        .groups(kind)
                        .next()
                        .with_context(|| format!("{other_name}:{}: {name} has no {kind} from {related}", twin_timing.line))?;
                    slew_by_load(&other, twin_group, other_name)?;
                    let twin_table = twin_group.table().map_err(in_other)?;
                    let within = |axis: usize, value: f64| {
                        let points = &twin_table.axes[axis];
                        value >= points[0] && value <= points[points.len() - 1]
                    };
                    for (row, &slew) in table.axes[0].iter().enumerate() {
                        for (column, &load) in table.axes[1].iter().enumerate() {
                            if !(within(0, slew) && within(1, load)) {
                                worst.outside += 1;
                                continue;
                            }
                            worst.compared += 1;
                            let table_ps = table.value(&[row, column]);
                            let solver_ps = twin_table.at(&[slew, load]).with_context(|| format!("{other_name}: {name} {kind} from {related}"))?;
                            let ratio = (solver_ps - table_ps).abs() / bound(table_ps);
                            if ratio > worst.worst.ratio || worst.table.is_empty() {
                                worst.table = format!("{kind} {related}");
                                worst.worst = BetweenError { ratio, slew, load, table_ps, solver_ps };
                            }
                        }
                    }
                }
            }
        }
        ensure!(worst.compared + worst.outside > 0, "{reference_name}: cell {name} has no timing table to compare");
        cells.push(worst);
    }
    ensure!(!cells.is_empty(), "{reference_name} and {other_name} hold no cell in common");
    Ok(LibraryComparison { cells, only_reference, only_other })
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::model::driver::{ArcModel, InputPin, Stage, StageTables};

    const VDD: f64 = 0.7;
    const PULL_UP: f64 = 20.0;
    const PULL_DOWN: f64 = 10.0;

    /// Inverter of two resistors, weaker up than down; bilinear, so the tables hold it exactly
    fn resistive_current(vin: f64, vout: f64) -> f64 {
        let on = vin / VDD;
        (1.0 - on) * (VDD - vout) / PULL_UP - on * vout / PULL_DOWN
    }

    pub(crate) fn resistive_inverter() -> CellModel {
        let grid: Vec<f64> = (0..=28).map(|index| -0.35 + 0.05 * index as f64).collect();
        let mut current = Vec::new();
        for &vin in &grid {
            for &vout in &grid {
                current.push(resistive_current(vin, vout));
            }
        }
        let axes = vec![grid.clone(), grid.clone()];
        let zero = Table::new(axes.clone(), vec![0.0; grid.len() * grid.len()]).unwrap();
        CellModel {
            cell: "RINV".into(),
            corner: "tt_25c".into(),
            process: "tt".into(),
            voltage: VDD,
            temperature: 25.0,
            area: 0.1,
            inputs: vec![InputPin::flat("A", 1.0, 1.1, VDD)],
            output: "Y".into(),
            function: "!A".into(),
            arcs: vec![ArcModel {
                pin: "A".into(),
                side: vec![],
                stage: Stage::Single(StageTables { current: Table::new(axes, current).unwrap(), miller: zero.clone(), output: zero.clone(), input: [zero.clone(), zero] }),
            }],
        }
    }

    /// Second simulation of the same circuit: fixed-step RK4 of C dV/dt = I(Vin(t), V)
    fn reference(input_rises: bool, slew: f64, load: f64) -> Timing {
        let ramp = slew / 0.8;
        let start = 10.0;
        let input = |t: f64| {
            let share = ((t - start) / ramp).clamp(0.0, 1.0);
            if input_rises { VDD * share } else { VDD * (1.0 - share) }
        };
        let slope = |t: f64, v: f64| resistive_current(input(t), v) / load;
        let step = 0.002;
        let mut v = if input_rises { VDD } else { 0.0 };
        let (mut t, mut crossings) = (0.0, Vec::new());
        let levels = [0.1 * VDD, 0.5 * VDD, 0.9 * VDD];
        while t < 3000.0 && crossings.len() < 3 {
            let k1 = slope(t, v);
            let k2 = slope(t + step / 2.0, v + step * k1 / 2.0);
            let k3 = slope(t + step / 2.0, v + step * k2 / 2.0);
            let k4 = slope(t + step, v + step * k3);
            let next = v + step * (k1 + 2.0 * k2 + 2.0 * k3 + k4) / 6.0;
            for level in levels {
                if (v - level) * (next - level) < 0.0 {
                    crossings.push((level, t + step * (level - v) / (next - v)));
                }
            }
            v = next;
            t += step;
        }
        let at = |level: f64| crossings.iter().find(|(known, _)| *known == level).unwrap().1;
        Timing { delay: at(0.5 * VDD) - (start + ramp / 2.0), slew: (at(0.9 * VDD) - at(0.1 * VDD)).abs() }
    }

    #[test]
    fn tables_match_a_second_simulation() {
        let model = resistive_inverter();
        let (slews, loads) = ([5.0, 40.0], [2.0, 10.0, 30.0]);
        let tables = pin_tables(&model, &slews, &loads).unwrap();
        assert_eq!(tables[0].sense, "negative_unate");
        let (rise_delay, rise_slew) = tables[0].rise.as_ref().unwrap();
        let (fall_delay, fall_slew) = tables[0].fall.as_ref().unwrap();
        for (index, &slew) in slews.iter().enumerate() {
            for (column, &load) in loads.iter().enumerate() {
                let rise = reference(false, slew, load);
                let fall = reference(true, slew, load);
                let table_rise = (rise_delay.value(&[index, column]), rise_slew.value(&[index, column]));
                let table_fall = (fall_delay.value(&[index, column]), fall_slew.value(&[index, column]));
                println!("slew {slew} load {load}: rise {table_rise:?} vs {rise:?}, fall {table_fall:?} vs {fall:?}");
                for (table, exact) in [(table_rise.0, rise.delay), (table_rise.1, rise.slew), (table_fall.0, fall.delay), (table_fall.1, fall.slew)] {
                    assert!((table - exact).abs() < 0.002 * exact + 0.01, "{table} against {exact}");
                }
            }
        }

        // the weaker pull-up makes the rising edge slower, so a swap would show
        assert!(rise_delay.value(&[0, 2]) > 1.5 * fall_delay.value(&[0, 2]));
    }

    fn with_strengths(strengths: &[f64]) -> CellModel {
        let base = resistive_inverter();
        let states = ["!A1 & !A2", "A1 & !A2"];
        let arcs = strengths
            .iter()
            .zip(states)
            .map(|(strength, state)| {
                let mut arc = base.arcs[0].clone();
                arc.pin = "B".into();
                arc.side = crate::model::driver::parse_when(state, &arc.pin).unwrap();
                let Stage::Single(tables) = &mut arc.stage else { unreachable!("the test inverter has one stage") };
                tables.current.values.iter_mut().for_each(|value| *value *= strength);
                arc
            })
            .collect();
        CellModel { function: "!((A1 & A2) | B)".into(), arcs, ..base }
    }

    #[test]
    fn slowest_side_state_wins_in_either_order() {
        let (slews, loads) = ([5.0, 40.0], [2.0, 10.0]);
        let weak = pin_tables(&with_strengths(&[0.5]), &slews, &loads).unwrap();
        for order in [[1.0, 0.5], [0.5, 1.0]] {
            let both = pin_tables(&with_strengths(&order), &slews, &loads).unwrap();
            assert_eq!(both[0].rise.as_ref().unwrap().0, weak[0].rise.as_ref().unwrap().0, "{order:?}");
            assert_eq!(both[0].fall.as_ref().unwrap().1, weak[0].fall.as_ref().unwrap().1, "{order:?}");
        }
    }

    #[test]
    fn worse_keeps_the_larger_ratio_in_either_order() {
        let small = BetweenError { ratio: 0.1, slew: 1.0, ..Default::default() };
        let large = BetweenError { ratio: 0.3, slew: 2.0, ..Default::default() };
        assert_eq!(worse(small, large), large);
        assert_eq!(worse(large, small), large);
    }

    #[test]
    fn split_starts_just_past_the_share() {
        let model = resistive_inverter();
        let (slews, loads) = ([5.0, 80.0, 320.0], [0.5, 20.0, 60.0]);
        let worst = refine_grid(&model, &slews, &loads, f64::INFINITY, 0).unwrap().worst;
        let Refined { slews: kept, loads: kept_loads, .. } = refine_grid(&model, &slews, &loads, worst.ratio * 1.001, 1).unwrap();
        let Refined { slews: split_slews, loads: split_loads, .. } = refine_grid(&model, &slews, &loads, worst.ratio * 0.999, 1).unwrap();
        println!("worst {:.4}: kept {kept:?}, split {split_slews:?} x {split_loads:?}", worst.ratio);
        assert_eq!(kept, slews.to_vec());
        assert_eq!(kept_loads, loads.to_vec());
        assert_eq!(split_slews.len() + split_loads.len(), 7);
    }

    #[test]
    fn coarse_grid_gains_points() {
        let model = resistive_inverter();
        let Refined { slews, loads, worst, .. } = refine_grid(&model, &[5.0, 320.0], &[0.5, 60.0], 0.25, 3).unwrap();
        println!("refined to {slews:?} x {loads:?}, worst {worst:?}");
        assert!(slews.len() > 2 || loads.len() > 2);
        let settled = refine_grid(&model, &slews, &loads, 1.0, 0).unwrap().worst;
        assert!(settled.ratio <= worst.ratio + 1e-9);
    }

    #[test]
    fn threads_keep_the_cell_order() {
        let first = resistive_inverter();
        let mut second = with_strengths(&[0.5]);
        second.cell = "RAOI".into();
        let solved = cell_tables(vec![first.clone(), second.clone()], 2).unwrap();
        assert_eq!(solved[0].0.cell, "RINV");
        assert_eq!(solved[1].0.cell, "RAOI");
        for (model, tables) in &solved {
            let refined = refine_grid(model, &SLEWS, &LOADS, REFINE_SHARE, REFINE_PASSES).unwrap();
            let alone = pin_tables(model, &refined.slews, &refined.loads).unwrap();
            assert_eq!(refined.tables[0].rise.as_ref().unwrap().0, alone[0].rise.as_ref().unwrap().0, "{}", model.cell);
            assert_eq!(tables[0].rise.as_ref().unwrap().0, alone[0].rise.as_ref().unwrap().0, "{}", model.cell);
        }
    }

    #[test]
    fn library_differences_are_found() {
        let model = resistive_inverter();
        let tables = pin_tables(&model, &[5.0, 40.0], &[2.0, 10.0]).unwrap();
        let header = LibraryHeader { name: "test_lib", corner: "tt_25c", process: "tt", voltage: VDD, temperature: 25.0 };
        let text = library(&header, &[(model, tables)]).unwrap();
        let same = compare_libraries(("a.lib", &text), ("b.lib", &text)).unwrap();
        assert_eq!(same.cells[0].worst.ratio, 0.0);
        assert!(same.only_reference.is_empty() && same.only_other.is_empty());

        // move one fall-transition entry up by 6 %, past the 5 % bound, and find it from either side
        let group = crate::model::syntax::parse(&text, "test").unwrap();
        let timing = group.require_group("cell", "RINV").unwrap().require_group("pin", "Y").unwrap().groups("timing").next().unwrap();
        let fall = timing.groups("fall_transition").next().unwrap().table().unwrap();
        let value = fall.value(&[1, 0]);
        assert!(value > 40.0, "the entry must lie in the 5 % part of the bound");
        let entry = crate::model::syntax::format_number(value);
        let position = text.rfind(&entry).unwrap();
        let changed = format!("{}{}{}", &text[..position], crate::model::syntax::format_number(value * 1.06), &text[position + entry.len()..]);
        for (first, second, expected) in [(&text, &changed, 1.2), (&changed, &text, 1.2 / 1.06)] {
            let found = compare_libraries(("a.lib", first), ("b.lib", second)).unwrap().cells;
            println!("{:?}", found[0]);
            assert_eq!(found[0].table, "fall_transition A");
            assert!((found[0].worst.ratio - expected).abs() < 1e-3, "{} against {expected}", found[0].worst.ratio);
            assert_eq!((found[0].worst.slew, found[0].worst.load), (40.0, 2.0));
        }
    }

    #[test]
    fn libraries_with_other_cells_compare_those_in_common() {
        let header = LibraryHeader { name: "test_lib", corner: "tt_25c", process: "tt", voltage: VDD, temperature: 25.0 };
        let write = |names: &[&str]| {
            let cells: Vec<_> = names
                .iter()
                .map(|name| {
                    let mut model = resistive_inverter();
                    model.cell = name.to_string();
                    let tables = pin_tables(&model, &[5.0, 40.0], &[2.0, 10.0]).unwrap();
                    (model, tables)
                })
                .collect();
            library(&header, &cells).unwrap()
        };
        let (first, second) = (write(&["RINV", "RONLY"]), write(&["ROTHER", "RINV"]));
        let found = compare_libraries(("first.lib", &first), ("second.lib", &second)).unwrap();
        assert_eq!(found.cells.iter().map(|cell| cell.cell.as_str()).collect::<Vec<_>>(), ["RINV"]);
        assert_eq!((found.only_reference, found.only_other), (vec!["RONLY".to_string()], vec!["ROTHER".to_string()]));

        // entries past the other's grid are counted, not compared: slew 40 ps lies past a grid that ends at 20 ps
        let mut model = resistive_inverter();
        model.cell = "RINV".into();
        let narrow = library(&header, &[(model.clone(), pin_tables(&model, &[5.0, 20.0], &[2.0, 10.0]).unwrap())]).unwrap();
        let found = compare_libraries(("first.lib", &first), ("narrow.lib", &narrow)).unwrap();
        assert_eq!((found.cells[0].compared, found.cells[0].outside), (8, 8));
        assert_eq!(found.cells[0].worst.slew, 5.0);
        let found = compare_libraries(("narrow.lib", &narrow), ("first.lib", &first)).unwrap();
        assert_eq!((found.cells[0].compared, found.cells[0].outside), (16, 0));

        // a table over load, then slew, is not compared
        let swapped = second.replace("variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;", "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;");
        assert_ne!(swapped, second);
        let error = compare_libraries(("first.lib", &first), ("second.lib", &swapped)).unwrap_err().to_string();
        println!("swapped axes: {error}");
        assert!(error.starts_with("second.lib:") && error.contains("is not indexed by input_net_transition"), "{error}");
        let error = compare_libraries(("first.lib", &first.replace("lu_table_template", "other_template")), ("second.lib", &second)).unwrap_err().to_string();
        assert!(error.starts_with("first.lib:") && error.contains("which the library does not define"), "{error}");

        // no cell in common, unequal units, a missing timing table and a garbled one fail, naming the file
        let error = compare_libraries(("first.lib", &write(&["RONLY"])), ("second.lib", &second)).unwrap_err().to_string();
        assert!(error.contains("first.lib and second.lib hold no cell in common"), "{error}");
        let error = compare_libraries(("first.lib", &first), ("second.lib", &second.replace("\"1ps\"", "\"1ns\""))).unwrap_err().to_string();
        assert!(error.contains("second.lib has time_unit 1ns"), "{error}");
        let error = compare_libraries(("first.lib", &first), ("second.lib", &second.replace("cell_rise", "cell_late"))).unwrap_err().to_string();
        println!("missing table: {error}");
        assert!(error.starts_with("second.lib:") && error.contains("RINV has no cell_rise from A"), "{error}");
        let garbled = first.replacen("values (", "values (\"1, x\", ", 1);
        let error = format!("{:#}", compare_libraries(("first.lib", &garbled), ("second.lib", &second)).unwrap_err());
        println!("garbled table: {error}");
        assert!(error.starts_with("first.lib:"), "{error}");
    }

    #[test]
    fn library_text_reads_back() {
        let model = resistive_inverter();
        let solved = || vec![(model.clone(), pin_tables(&model, &[5.0, 40.0], &[2.0, 10.0]).unwrap())];
        let header = LibraryHeader { name: "test_lib", corner: "tt_150c", process: "tt", voltage: VDD, temperature: 150.0 };
        let text = library(&header, &solved()).unwrap();
        assert!(text.contains("150 C is extrapolated"));
        // 125 C is the kit's last temperature, and is not flagged
        let edge = LibraryHeader { temperature: 125.0, corner: "tt_125c", ..header };
        assert!(!library(&edge, &solved()).unwrap().contains("extrapolated"));
        let group = crate::model::syntax::parse(&text, "test.lib").unwrap();
        let cell = group.require_group("cell", "RINV").unwrap();
        let output = cell.require_group("pin", "Y").unwrap();
        let timing = output.groups("timing").next().unwrap();
        assert_eq!(timing.simple("timing_sense"), Some("negative_unate"));
        let rise = timing.groups("cell_rise").next().unwrap().table().unwrap();
        assert_eq!(rise.axes[0], vec![5.0, 40.0]);
        assert!(library(&header, &[]).is_err());
    }
}
