//! Module layering

use anyhow::{Context, Result, ensure};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

/// Layers from the bottom up, the crate root's own items first. A module may take names only
/// from the layers below it.
const LAYERS: [&str; 15] =
    ["lib", "scratch", "threads", "kit", "catalogue", "solver", "model", "wire", "case", "spice", "characterise", "analysis", "opensta", "write", "verify"];

/// One `crate::` path in a file's code above its tests
#[derive(Clone, Debug, PartialEq)]
struct Import {
    file: String,
    module: String,
    target: String,
    path: String,
}

/// Module of a file under `src`, `lib` for the crate root
fn module_of(file: &str) -> &str {
    match file.split_once('/') {
        Some((folder, _)) => folder,
        None => file.trim_end_matches(".rs"),
    }
}

/// Layer of a module. Any other name after `crate::` is an item of the crate root.
fn rank(module: &str) -> usize {
    LAYERS.iter().position(|layer| *layer == module).unwrap_or(0)
}

/// The text above the first `#[cfg(test)]` line, and the text from it on
fn split_tests(text: &str) -> (&str, &str) {
    let mut at = 0;
    for line in text.split_inclusive('\n') {
        if line.trim_start().starts_with("#[cfg(test)]") {
            break;
        }
        at += line.len();
    }
    text.split_at(at)
}

/// Files that a file declares below its `#[cfg(test)]` line (`mod tests;`), as paths under `src`
fn test_files(file: &str, text: &str) -> Vec<String> {
    let folder = match file.rsplit_once('/') {
        Some((folder, "mod.rs")) => format!("{folder}/"),
        Some((_, _)) => format!("{}/", file.trim_end_matches(".rs")),
        None if file == "lib.rs" || file == "main.rs" => String::new(),
        None => format!("{}/", file.trim_end_matches(".rs")),
    };
    let (_, tests) = split_tests(text);
    tests
        .lines()
        .filter_map(|line| line.trim().strip_prefix("mod ").or_else(|| line.trim().strip_prefix("pub(crate) mod ")))
        .filter_map(|rest| rest.strip_suffix(';'))
        .map(|name| format!("{folder}{name}.rs"))
        .collect()
}

fn is_word(character: char) -> bool {
    character.is_ascii_alphanumeric() || character == '_'
}

/// Every `crate::` path in `code`, as (first name, path)
fn crate_paths(code: &str) -> Vec<(String, String)> {
    let mut found = Vec::new();
    for (at, prefix) in code.match_indices("crate::") {
        if code[..at].chars().next_back().is_some_and(|before| is_word(before) || before == '$') {
            continue;
        }
        let tail = &code[at + prefix.len()..];

        // Take each top-level name of a group such as crate::{kit::Flavour, wire}
        let items: Vec<String> = match tail.strip_prefix('{') {
            Some(group) => {
                let (mut depth, mut item, mut items) = (0, String::new(), Vec::new());
                for character in group.chars() {
                    match character {
                        '}' if depth == 0 => break,
                        ',' if depth == 0 => {
                            items.push(std::mem::take(&mut item));
                            continue;
                        }
                        '{' => depth += 1,
                        '}' => depth -= 1,
                        _ => {}
                    }
                    item.push(character);
                }
                items.push(item);
                items.into_iter().map(|item| item.trim().to_string()).filter(|item| !item.is_empty()).collect()
            }
            None => vec![tail.chars().take_while(|&character| is_word(character) || character == ':').collect()],
        };
        for item in items {
            let target: String = item.chars().take_while(|&character| is_word(character)).collect();
            let path = format!("crate::{}", item.trim_end_matches(':'));
            found.push((target, path));
        }
    }
    found
}

/// The imports of one file under `src` into other modules; a file outside every layer is an error.
fn imports(file: &str, text: &str) -> Result<Vec<Import>> {
    let module = module_of(file);
    ensure!(LAYERS.contains(&module), "src/{file} lies in module {module}, which has no layer in LAYERS");
    let (code, _) = split_tests(text);
    Ok(crate_paths(code)
        .into_iter()
        .map(|(target, path)| Import { file: file.to_string(), module: module.to_string(), target: LAYERS[rank(&target)].to_string(), path })
        .filter(|import| import.target != import.module)
        .collect())
}

/// Fails naming every import from a higher layer and every pair of modules that import each other
fn check(imports: &[Import]) -> Result<()> {
    let mut faults = Vec::new();
    for import in imports.iter().filter(|import| rank(&import.target) > rank(&import.module)) {
        faults.push(format!("src/{} takes {} from {}, which lies above {}", import.file, import.path, import.target, import.module));
    }

    // Name each circle once, with one import of each side
    let mut circles = BTreeMap::new();
    for first in imports {
        if let Some(second) = imports.iter().find(|other| other.module == first.target && other.target == first.module) {
            let (one, other) = if first.module < first.target { (first, second) } else { (second, first) };
            circles.entry((one.module.clone(), other.module.clone())).or_insert((one.clone(), other.clone()));
        }
    }
    for ((name, other_name), (one, other)) in &circles {
        faults.push(format!("{name} and {other_name} import each other: src/{} takes {}, src/{} takes {}", one.file, one.path, other.file, other.path));
    }
    ensure!(faults.is_empty(), "{}", faults.join("\n"));
    Ok(())
}

/// A source file's text; a missing or unreadable file is an error
fn read_source(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))
}

/// Every `.rs` file under `root`, as (path under `root`, text), sorted by path
fn read_tree(root: &Path) -> Result<Vec<(String, String)>> {
    let mut files = Vec::new();
    let mut folders = vec![root.to_path_buf()];
    while let Some(folder) = folders.pop() {
        for entry in std::fs::read_dir(&folder).with_context(|| format!("cannot list {}", folder.display()))? {
            let path = entry.with_context(|| format!("cannot list {}", folder.display()))?.path();
            if path.is_dir() {
                folders.push(path);
            } else if path.extension().is_some_and(|extension| extension == "rs") {
                let name = path.strip_prefix(root)?.to_string_lossy().replace('\\', "/");
                files.push((name, read_source(&path)?));
            }
        }
    }
    ensure!(!files.is_empty(), "{} holds no .rs file", root.display());
    files.sort();
    Ok(files)
}

#[test]
fn modules_import_only_from_below() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("src");
    let files = read_tree(&root).unwrap();
    println!("layers from the bottom up: {}", LAYERS.join(", "));

    // Leave out the binary and every test module
    let skipped: BTreeSet<String> = files.iter().flat_map(|(file, text)| test_files(file, text)).collect();
    let (mut all, mut checked) = (Vec::new(), 0);
    for (file, text) in &files {
        if file == "main.rs" {
            println!("{file}: the binary, above every layer");
            continue;
        }
        if skipped.contains(file) {
            println!("{file}: a test module, left out");
            continue;
        }
        let found = imports(file, text).unwrap();
        let targets: BTreeSet<&str> = found.iter().map(|import| import.target.as_str()).collect();
        println!("{file} ({}): {}", module_of(file), if targets.is_empty() { "no other module".to_string() } else { targets.into_iter().collect::<Vec<_>>().join(", ") });
        all.extend(found);
        checked += 1;
    }

    // Check every import against the layers
    if let Err(error) = check(&all) {
        panic!("{error}");
    }
    println!("{checked} files, {} imports of other modules, none from above and no circle", all.len());
}

#[test]
fn upward_imports_and_circles_are_named() {
    let fails = |sources: &[(&str, &str)]| -> String {
        let found: Vec<Import> = sources.iter().flat_map(|(file, text)| imports(file, text).unwrap()).collect();
        let error = check(&found).expect_err("the planted import passes").to_string();
        println!("{error}");
        error
    };

    // Pass imports from below, within the module and in tests
    let below = "use crate::kit::Flavour;\nuse crate::case::rc::Line;\nuse super::check_name;\n#[cfg(test)]\nmod tests {\n    use crate::verify::bench::Bound;\n}\n";
    let found = imports("case/stage.rs", below).unwrap();
    println!("{found:?}");
    assert_eq!(found.len(), 1);
    check(&found).unwrap();

    // Fail a use line, an inline path and a group that reach up
    let error = fails(&[("case/draw.rs", "use crate::write::liberty;\n")]);
    assert_eq!(error, "src/case/draw.rs takes crate::write::liberty from write, which lies above case");
    let error = fails(&[("analysis/stage.rs", "fn run() -> Result<()> {\n    let signoff = crate::verify::bench::Signoff::from_env()?;\n}\n")]);
    assert_eq!(error, "src/analysis/stage.rs takes crate::verify::bench::Signoff::from_env from verify, which lies above analysis");
    let error = fails(&[("model/arc.rs", "use crate::{solver::Circuit, characterise::measure::{self, HEADER}};\n")]);
    assert!(error.contains("takes crate::characterise::measure::{self, HEADER} from characterise, which lies above model"), "{error}");

    // Name two modules that import each other as a circle
    let error = fails(&[("case/stage.rs", "use crate::write::stage_files::verilog;\n"), ("write/stage_files.rs", "use crate::case::stage::StageCase;\n")]);
    assert!(error.contains("case and write import each other: src/case/stage.rs takes crate::write::stage_files::verilog, src/write/stage_files.rs takes crate::case::stage::StageCase"), "{error}");

    // Refuse a file outside every layer, and pass lookalike paths
    let error = imports("pdk/mod.rs", "").unwrap_err().to_string();
    println!("{error}");
    assert!(error.contains("src/pdk/mod.rs lies in module pdk, which has no layer"), "{error}");
    assert!(imports("kit/mod.rs", "use zephrc_crate::write;\nmacro_rules! m { () => { $crate::write::x } }\n").unwrap().is_empty());
    assert_eq!(test_files("solver/mod.rs", "mod circuit;\n#[cfg(test)]\nmod tests;\n"), ["solver/tests.rs"]);
    assert_eq!(test_files("lib.rs", "pub mod case;\n#[cfg(test)]\nmod layers;\n"), ["layers.rs"]);
}

#[test]
fn unreadable_sources_fail() {
    let scratch = crate::scratch::Scratch::new("layers").unwrap();

    // Fail a missing file, a missing folder and an empty one
    let missing = scratch.join("case/stage.rs");
    let error = format!("{:#}", read_source(&missing).unwrap_err());
    println!("{error}");
    assert!(error.contains(&format!("cannot read {}", missing.display())), "{error}");
    let error = format!("{:#}", read_tree(&scratch.join("src")).unwrap_err());
    println!("{error}");
    assert!(error.contains("cannot list"), "{error}");
    let error = format!("{:#}", read_tree(&scratch).unwrap_err());
    println!("{error}");
    assert!(error.contains("holds no .rs file"), "{error}");

    // Fail the whole tree on one garbled file
    std::fs::create_dir_all(scratch.join("case")).unwrap();
    std::fs::write(scratch.join("lib.rs"), "pub mod case;\n").unwrap();
    std::fs::write(scratch.join("case/stage.rs"), b"use crate::kit::Flavour;\n\xff\xfe\n").unwrap();
    let error = format!("{:#}", read_tree(&scratch).unwrap_err());
    println!("{error}");
    assert!(error.contains(&format!("cannot read {}", scratch.join("case/stage.rs").display())), "{error}");
    std::fs::write(scratch.join("case/stage.rs"), "use crate::kit::Flavour;\n").unwrap();
    let files = read_tree(&scratch).unwrap();
    assert_eq!(files.iter().map(|(file, _)| file.as_str()).collect::<Vec<_>>(), ["case/stage.rs", "lib.rs"]);
}
