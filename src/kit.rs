// Kit references for the QA decks

use anyhow::{bail, Context, Result};

/// Row template read from the kit's cell LEF, in um.
#[derive(Clone, Debug, PartialEq)]
pub struct RowTemplate {
    pub site: f64,
    pub row_height: f64,
    pub vss_rail: (f64, f64),
    pub vdd_rail: (f64, f64),
    pub macros: Vec<String>,
}

/// Metal2 tracks read from the kit's technology LEF, in um.
#[derive(Clone, Debug, PartialEq)]
pub struct Tracks {
    pub pitch: f64,
    pub offset: f64,
}

/// Lines of a LEF file, without comments and blank lines.
fn statements(text: &str) -> Vec<Vec<&str>> {
    text.lines()
        .map(|line| line.split('#').next().unwrap_or(""))
        .map(|line| line.split_whitespace().collect::<Vec<_>>())
        .filter(|words| !words.is_empty())
        .collect()
}

/// Lines between `KEYWORD NAME` and `END NAME`, or None when there is no such block.
fn block<'a>(lines: &'a [Vec<&'a str>], keyword: &str, name: &str) -> Option<&'a [Vec<&'a str>]> {
    let start = lines.iter().position(|words| words.len() == 2 && words[0] == keyword && words[1] == name)?;
    let length = lines[start + 1..].iter().position(|words| words.len() == 2 && words[0] == "END" && words[1] == name)?;
    Some(&lines[start + 1..start + 1 + length])
}

fn number(word: &str, what: &str) -> Result<f64> {
    word.parse::<f64>().with_context(|| format!("{what}: '{word}' is not a number"))
}

/// Reads `SIZE W BY H ;` from a block.
fn size(lines: &[Vec<&str>], what: &str) -> Result<(f64, f64)> {
    let Some(words) = lines.iter().find(|words| words[0] == "SIZE") else { bail!("{what} has no SIZE") };
    if words.len() != 5 || words[2] != "BY" || words[4] != ";" {
        bail!("{what}: cannot read '{}'", words.join(" "));
    }
    Ok((number(words[1], what)?, number(words[3], what)?))
}

/// Reads the site and the supply rails that every core macro on that site shares.
pub fn read_cell_lef(text: &str, site_name: &str) -> Result<RowTemplate> {
    let lines = statements(text);
    let Some(site_lines) = block(&lines, "SITE", site_name) else { bail!("the cell LEF has no SITE {site_name}") };
    let (site, row_height) = size(site_lines, &format!("SITE {site_name}"))?;

    // collect the rails of every macro on the site
    let mut macros = Vec::new();
    let mut rails: Option<((f64, f64), (f64, f64), String)> = None;
    for (index, words) in lines.iter().enumerate() {
        if words.len() != 2 || words[0] != "MACRO" {
            continue;
        }
        let name = words[1];
        let Some(body) = block(&lines[index..], "MACRO", name) else { bail!("MACRO {name} has no END {name}") };
        let on_site = body.iter().any(|words| words.len() == 3 && words[0] == "SITE" && words[1] == site_name && words[2] == ";");
        let core = body.iter().any(|words| words.len() >= 2 && words[0] == "CLASS" && words[1] == "CORE");
        if !on_site || !core {
            continue;
        }
        let (width, height) = size(body, &format!("MACRO {name}"))?;
        if (height - row_height).abs() > 1e-6 {
            continue;
        }
        let vss = supply_rail(body, "GROUND", width).with_context(|| format!("MACRO {name}"))?;
        let vdd = supply_rail(body, "POWER", width).with_context(|| format!("MACRO {name}"))?;
        match &rails {
            None => rails = Some((vss, vdd, name.to_string())),
            Some((first_vss, first_vdd, first)) => {
                if !same(*first_vss, vss) || !same(*first_vdd, vdd) {
                    bail!("MACRO {name} has rails {vss:?} and {vdd:?}, MACRO {first} has {first_vss:?} and {first_vdd:?}");
                }
            }
        }
        macros.push(name.to_string());
    }
    let Some((vss_rail, vdd_rail, _)) = rails else { bail!("the cell LEF has no core macro on SITE {site_name}") };
    Ok(RowTemplate { site, row_height, vss_rail, vdd_rail, macros })
}

fn same(a: (f64, f64), b: (f64, f64)) -> bool {
    (a.0 - b.0).abs() < 1e-6 && (a.1 - b.1).abs() < 1e-6
}

/// The y band of the one Metal1 rectangle of a supply pin that spans the whole macro.
fn supply_rail(body: &[Vec<&str>], pin_use: &str, width: f64) -> Result<(f64, f64)> {
    let mut bands = Vec::new();
    let mut index = 0;
    while index < body.len() {
        let words = &body[index];
        if words.len() == 2 && words[0] == "PIN" {
            let name = words[1];
            let Some(pin) = block(&body[index..], "PIN", name) else { bail!("PIN {name} has no END {name}") };
            let is_use = pin.iter().any(|words| words.len() == 3 && words[0] == "USE" && words[1] == pin_use);
            if is_use {
                let mut layer = "";
                for words in pin {
                    if words[0] == "LAYER" && words.len() >= 2 {
                        layer = words[1];
                    }
                    if words[0] == "RECT" && layer == "Metal1" {
                        if words.len() != 6 || words[5] != ";" {
                            bail!("PIN {name}: cannot read '{}'", words.join(" "));
                        }
                        let values: Vec<f64> = words[1..5].iter().map(|word| number(word, &format!("PIN {name}"))).collect::<Result<_>>()?;
                        let (left, right) = (values[0].min(values[2]), values[0].max(values[2]));
                        if left <= 1e-6 && right >= width - 1e-6 {
                            bands.push((values[1].min(values[3]), values[1].max(values[3])));
                        }
                    }
                }
            }
            index += pin.len() + 2;
        } else {
            index += 1;
        }
    }
    match bands.as_slice() {
        [band] => Ok(*band),
        [] => bail!("no {pin_use} pin has a Metal1 rail across the whole width"),
        _ => bail!("{} {pin_use} rails across the whole width", bands.len()),
    }
}

/// Reads the pitch and offset of a routing layer.
pub fn read_tech_lef(text: &str, layer: &str) -> Result<Tracks> {
    let lines = statements(text);
    let Some(body) = block(&lines, "LAYER", layer) else { bail!("the technology LEF has no LAYER {layer}") };
    let value = |keyword: &str| -> Result<f64> {
        let Some(words) = body.iter().find(|words| words[0] == keyword) else { bail!("LAYER {layer} has no {keyword}") };
        if words.len() < 3 || words[words.len() - 1] != ";" {
            bail!("LAYER {layer}: cannot read '{}'", words.join(" "));
        }
        number(words[1], &format!("LAYER {layer} {keyword}"))
    };
    let tracks = Tracks { pitch: value("PITCH")?, offset: value("OFFSET")? };
    if tracks.pitch <= 0.0 {
        bail!("LAYER {layer} has pitch {}", tracks.pitch);
    }
    Ok(tracks)
}

#[cfg(test)]
mod tests {
    use super::*;

    const CELLS: &str = "\
SITE  CoreSite
    CLASS       CORE ;
    SIZE        0.48 BY 3.78 ;
END  CoreSite

MACRO cell_a
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
        RECT 0.33 2.235 0.59 4 ;
    END
  END VDD
  PIN VSS
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
    END
  END VSS
END cell_a

MACRO cell_b
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
  SITE CoreSite ;
  PIN VSS
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.965 0.22 ;
    END
  END VSS
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.96 4 ;
    END
  END VDD
END cell_b
";

    const TECH: &str = "\
LAYER Metal2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.48 ;
  OFFSET 0.0 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00 1.00
  WIDTH 0.00 0.21 0.21 ;
END Metal2
";

    #[test]
    fn reads_site_and_rails() {
        let template = read_cell_lef(CELLS, "CoreSite").unwrap();
        assert_eq!(template.site, 0.48);
        assert_eq!(template.row_height, 3.78);
        assert_eq!(template.vss_rail, (-0.22, 0.22));
        assert_eq!(template.vdd_rail, (3.56, 4.0));
        assert_eq!(template.macros, ["cell_a", "cell_b"]);
    }

    #[test]
    fn macros_that_disagree_fail_in_either_order() {
        let moved = CELLS.replace("RECT 0 3.56 0.96 4 ;", "RECT 0 3.555 0.96 4 ;");
        let error = read_cell_lef(&moved, "CoreSite").unwrap_err().to_string();
        assert!(error.contains("cell_b"), "{error}");
        let moved = CELLS.replace("RECT 0 3.56 1.44 4 ;", "RECT 0 3.555 1.44 4 ;");
        let error = read_cell_lef(&moved, "CoreSite").unwrap_err().to_string();
        assert!(error.contains("cell_b") && error.contains("cell_a"), "{error}");
    }

    #[test]
    fn missing_or_garbled_cell_lef_fails() {
        assert!(read_cell_lef(CELLS, "OtherSite").is_err());
        assert!(read_cell_lef("", "CoreSite").is_err());
        assert!(read_cell_lef(&CELLS.replace("SIZE        0.48 BY 3.78 ;", "SIZE 0.48 3.78 ;"), "CoreSite").is_err());
        assert!(read_cell_lef(&CELLS.replace("RECT 0 -0.22 1.44 0.22 ;", "RECT 0 -0.22 1.44 ;"), "CoreSite").is_err());
        assert!(read_cell_lef(&CELLS.replace("RECT 0 -0.22 1.44 0.22 ;", "RECT 0 -0.22 1.40 0.22 ;"), "CoreSite").is_err());
        assert!(read_cell_lef(&CELLS.replace("END cell_b", ""), "CoreSite").is_err());
    }

    #[test]
    fn reads_metal2_tracks() {
        assert_eq!(read_tech_lef(TECH, "Metal2").unwrap(), Tracks { pitch: 0.48, offset: 0.0 });
    }

    #[test]
    fn missing_or_garbled_tech_lef_fails() {
        assert!(read_tech_lef(TECH, "Metal3").is_err());
        assert!(read_tech_lef(&TECH.replace("  OFFSET 0.0 ;\n", ""), "Metal2").is_err());
        assert!(read_tech_lef(&TECH.replace("PITCH 0.48 ;", "PITCH 0.4x8 ;"), "Metal2").is_err());
        assert!(read_tech_lef(&TECH.replace("PITCH 0.48 ;", "PITCH 0 ;"), "Metal2").is_err());
        assert!(read_tech_lef(&TECH.replace("END Metal2", ""), "Metal2").is_err());
    }
}
