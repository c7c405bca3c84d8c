//! One glitch definition on solver and ngspice waveforms

use zephrc::solver::glitch::{Triangle, measure};
use zephrc::solver::{Circuit, NodeId, Settings, transient};
use zephrc::spice::{Job, Pool, read_wrdata};

#[test]
fn solver_and_ngspice_measure_one_triangle_alike() {
    // a quiet-low triangle through 2 kOhm into 10 fF, a 20 ps time constant
    let triangle = Triangle::new(0.0, 0.7, 0.4, 30.0, 20.0).unwrap();
    let (resistance, capacitance, stop) = (2.0, 10.0, 300.0);

    // solve it
    let mut circuit = Circuit::new();
    let input = circuit.node("in");
    let output = circuit.node("out");
    circuit.source(input, triangle.source());
    circuit.resistor(input, output, resistance);
    circuit.capacitor(output, NodeId::GROUND, capacitance);
    let waveforms = transient(&circuit, &Settings::new(stop)).unwrap();
    let solved_input = measure(waveforms.time(), waveforms.voltage(input), 0.0, 0.7).unwrap();
    let solved = measure(waveforms.time(), waveforms.voltage(output), 0.0, 0.7).unwrap();

    // run it in ngspice from the same corner points
    let points: Vec<String> = triangle.points().iter().map(|(time, volts)| format!("{time}p {volts}")).collect();
    let deck = format!(
        "glitch definition\nvin in 0 pwl({})\nr1 in out {}k\nc1 out 0 {}f\n.tran 0.05p {stop}p 0 0.2p\n.control\nrun\nwrdata glitch.txt v(in) v(out)\n.endc\n.end\n",
        points.join(" "),
        resistance,
        capacitance
    );
    let root = zephrc::scratch::Scratch::new("glitch-definition").unwrap();
    let finished = Pool::linear(&root, 1).run("glitch", vec![Job { name: "triangle".into(), deck }]).unwrap();
    let rows = read_wrdata(&finished[0].folder.join("glitch.txt"), 4).unwrap();
    let time: Vec<f64> = rows.iter().map(|row| row[0] * 1e12).collect();
    let column = |index: usize| rows.iter().map(|row| row[index]).collect::<Vec<f64>>();
    let spice_input = measure(&time, &column(1), 0.0, 0.7).unwrap();
    let spice = measure(&time, &column(3), 0.0, 0.7).unwrap();

    // the input measures as drawn on both sides
    println!("input: solver {solved_input:?}, ngspice {spice_input:?}");
    for glitch in [solved_input, spice_input] {
        assert!((glitch.height - 0.4).abs() < 1e-6, "{glitch:?}");
        assert!((glitch.width.unwrap() - 30.0).abs() < 1e-3, "{glitch:?}");
    }

    // the filtered output agrees, and is lower and wider than the input
    println!("output: solver {solved:?}, ngspice {spice:?}");
    assert!((solved.height - spice.height).abs() < 0.5e-3, "heights {} and {} V", solved.height, spice.height);
    assert!((solved.width.unwrap() - spice.width.unwrap()).abs() < 0.2, "widths {:?} and {:?} ps", solved.width, spice.width);
    assert!(solved.height < 0.4 && solved.height > 0.2 && solved.width.unwrap() > 30.0);
}
