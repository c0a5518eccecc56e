# mostrix

mostrix is a Python library of RF and analog layout primitives for SKY130. Each primitive is a
function that takes the kit and its sizes and draws a cell with labelled ports: transistors come
from the kit's Magic device generators, and placement, wiring, vias, rings and pins are drawn
with klayout.db. The library is being proven on one block, a transformer-tank LC oscillator near
2 GHz whose third harmonic (about 6 GHz) drives a tuned buffer.

## Getting started

On a fresh machine, two commands build and check everything:

    make          # Python environment, every layout, netlist and transformer model from source, sign-off of the primitives and the oscillator
    make test     # unit tests, geometry checks and both sign-off runs, then the open list

`make` creates `.venv` from `requirements.txt` (klayout, numpy, scipy, pytest and jinja2 from
PyPI, pinned), builds the GDS of each cell into `build/gds/`, netlists each xschem schematic
into `build/netlist/` and each testbench into `build/benches/`, and writes the lumped model of
each transformer cell into `build/models/`. Nothing under `build/` is committed.

## Tools

The flow needs these tools on PATH, with the SKY130 kit under `$PDK_ROOT` (default `/opt/pdk`):

| tool | used for |
|---|---|
| Magic | device generators, and extraction inside sign-off |
| KLayout (klayout.db from PyPI) | placement, wiring and GDS |
| xschem | schematics and their netlists |
| netgen, ngspice | LVS and simulation inside sign-off |
| signoff | the project's sign-off |

`signoff` is the sign-off of this project. `make test` runs `signoff run signoff/prim_sky130.toml`
and `signoff run signoff/lo_sky130.toml` and fails when either fails. Only a last line of
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which CI prints on every run. The oscillator's configuration ends OPEN for
now, because three of its benches (kick, mc and pn) and the layout of lo_top are not built yet.
It judges every row on lo_core's extraction, with both transformers' models at lo_core's ports.

## The oscillator

The oscillator core and its buffer are sized in code by a study that writes every device size into
`mostrix/lo/sizes.spice`, which the lo_core schematic includes and its layout reads. The study runs outside CI:

    make study          # the whole study: candidates, tail, band, then the buffer; rewrites the sizes file
    make study-buffer   # 28 minutes on 8 cores: the buffer on the committed core, then the band again with its load
    make study-band     # 8 minutes on 8 cores: the band and the buffer's tuning again on the committed choices
    make study-report   # the runs behind the sizing document's tables for the committed sizes
    make study-trim     # the band trimmed on the extracted lo_core, which it redraws and extracts once more
    make study-calibrate EDGES="2.0410 1.7585"   # the extracted transients at the band edges, and the edges for the next trim
    make study-lumped   # sct's capacitance by hand, and the extracted tran against the schematic with the tank wiring lumped
    make study-routes   # the extracted tran with and without lo_core's routes in the model
    make check-symmetry # the extracted tank's balance, p1 against p2 and s1 against s2 (in make test)

The document Sizing of the oscillator core, in doc/, tells the study and gives its figures.

## Layout of the repository

| path | content |
|---|---|
| mostrix/kits/ | one module per kit: layers, rules, device names, Magic rc and model paths |
| mostrix/cells/ | the primitive generators |
| mostrix/geometry.py | centroid symmetry and guard-ring closure, read back from the GDS |
| mostrix/models/ | the lumped transformer model, written for each transformer cell into build/models/, its filament solution, and the routes of lo_core lumped at transformer_lo's ports |
| mostrix/lo/ | the oscillator: its tank model, sizing study and generated sizes file |
| mostrix/measure.py | the figures of the oscillator's benches, run as their post script |
| xschem/ | schematics and symbols of the cells; testbenches in xschem/benches/ |
| signoff/ | the locked specification tables, the configurations and the pending list |
| tests/ | pytest tests; inputs we write in tests/cases/, files taken from elsewhere in tests/fixtures/ |
| examples/ | a primitive placed in a layout of one's own |
| doc/ | design notes in reStructuredText |

## Cells

| cell | what it is | ports |
|---|---|---|
| cross_pair | two nfet_01v8 (8 fingers of 5 um at l = 0.15 um each) in common centroid over two rows, dummies at every row end, in a p-tap ring | d1 d2 g1 g2 s b |
| cross_pair_l050, cross_pair_l025, cross_pair_min, cross_pair_max | further sizes of cross_pair, the ends of its ranges among them (the Primitives document) | d1 d2 g1 g2 s b |
| guard_ring | an nfet_01v8 inside a p-tap ring that is its body | d g s b |
| guard_ring_nwell | a pfet_01v8 inside an n-tap ring over a full n-well that is its body | d g s b |
| guard_ring_double | an nfet_01v8 inside a p-tap ring (b), inside an n-tap ring on a well ring (nw) | d g s b nw |
| mirror | an nfet_01v8 1:4 mirror (4 reference fingers of 2.5 um at l = 1 um) in common centroid over two rows, reference diode-connected, in a p-tap ring | in out s b |
| mirror_p, mirror_min, mirror_max, mirror_wide, mirror_long, mirror_long_p | further sizes of mirror, pfet_01v8 and 1:40 among them | in out s b |
| poly_resistor | a res_high_po of two 2.85 x 3.13 um segments in series, about 1 kOhm, in a p-tap ring | p n b |
| poly_resistor_min, poly_resistor_max, poly_resistor_xhigh, poly_resistor_xhigh_max | further sizes of poly_resistor, res_xhigh_po among them | p n b |
| mim_cap | a 6.92 x 6.92 um cap_mim_m3_1, about 100 fF, top plate on met4 | c1 c0 |
| mim_cap_min, mim_cap_max, mim_cap_oblong | further sizes of mim_cap | c1 c0 |
| bank_unit | a switched-capacitor bank unit: 100 fF of MIM from t, a 30 um nfet_01v8 switch to vss, 100 kOhm of res_xhigh_po to the bias vb | t g vb vss |
| bank_unit_min, bank_unit_max, bank_unit_wide | further sizes of bank_unit, weight 16 among them; bank_unit_wide has the switch of the block's top bit, 8 fingers of 32 um | t g vb vss |
| transformer | a met5 spiral transformer, 280 um square: a 4-turn secondary around a 2-turn primary, both centre-tapped, crossings on met4, one res_generic_m5 marker at the outer end of each half-winding | p1 p2 pct s1 s2 sct |
| transformer_min, transformer_max, transformer_lead31 | further sizes of transformer; transformer_lead31 holds the centre tap's landing at a 31 um lead | p1 p2 pct s1 s2 sct |
| transformer_lo | the oscillator's transformer, 400 um square: a 4-turn secondary of 10 um around a 2-turn primary of 12 um, leads on one side (p1 s1 s2 p2 on the bottom edge) | p1 p2 pct s1 s2 sct |
| transformer_buf | the buffer's transformer, 250 um square: a 3-turn secondary of 8 um around a 4-turn primary of 6 um, leads on one side | p1 p2 pct s1 s2 sct |
| lo_core | the oscillator core and its buffer, drawn from the primitives at the sizes of the sizes file, 307.8 x 209.1 um: cross-coupled pair, tail, replica bias, two binary banks a side, padding, and the buffer pair with its coupling caps, gate bias, tail mirror and tuning caps. transformer_lo's leads land on its top edge and transformer_buf's on its bottom edge; both transformers are lumped models in the benches | p1 p2 s1 s2 sct vcore vbuf vss ibias band0 to band4 bd1 bd2 outp outn |

## Using a primitive in your own layout

Each generator draws into a klayout.db Layout that you own and returns the cell. Place it with a
`DCplxTrans` in um, and take its labels off with `take_pins` first, because signoff reads the
flattened layout and would take a placed cell's labels for ports of your top cell. The pin boxes
that `take_pins` returns tell you where to wire and where to put your own labels.
`examples/own_layout.py` places a 1:4 mirror twice, the second copy mirrored in x, and labels
both copies' in and out on the top cell:

    .venv/bin/python examples/own_layout.py build/example/own_top.gds

```python
cell = mirror.draw(kit, layout, "my_mirror", "nfet", 2.5, 1.0, 4, 4, 2, run_dir)
pins = take_pins(kit, cell)
top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1.0, 0.0, False, -20.0, 0.0)))
top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1.0, 180.0, True, 20.0, 0.0)))
```

Note that `db.DTrans(50, 0)` with two integers is a rotation code and a mirror flag, not a shift
of 50 um. Use `DCplxTrans` as above, or `db.DTrans(db.DVector(50.0, 0.0))`. A generator refuses
a size that it can't draw with a `LayoutError` that names the range, so call its `check` first
when you sweep sizes. lo_core (mostrix/lo/layout.py) is built the same way from every primitive.
