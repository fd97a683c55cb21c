# The synthetic shelf's specification (tests/test_unmet.py): the cell demo on the shelf, the cell
# later owed without a folder; the views every cell owes, the Liberty view not built for demo.
cells:
  demo:
    what: "synthetic track-and-hold whose reports the check reads"
  later:
    what: "a cell owed and not built yet"
views:
  symbol:
    what: "xschem symbol"
    built: ["xschem/{cell}.sym"]
  liberty:
    what: "Liberty view"
    built: ["lib/*.lib"]
  datasheet_schematic:
    what: "schematic-level datasheet"
    built: ["docs/datasheet_schematic.md", "docs/datasheet_schematic.json"]
  datasheet_extracted:
    what: "extracted datasheet with its comparison"
    built: ["docs/datasheet_extracted.md", "docs/datasheet_extracted.json"]
  datasheet_pairs:
    what: "corner-pair datasheet"
    built: ["docs/datasheet_pairs.md", "docs/datasheet_pairs.json"]
  crosscheck:
    what: "independent cross-check"
    built: ["docs/crosscheck.md"]
  model:
    what: "Verilog-A model check"
    built: ["docs/model_check.md"]
