# LILAC

LILAC is a 3.0 GHz spread-spectrum transmit clock for the serial-link PHY of a
storage controller, built at transistor level on the SKY130 PDK (sky130A) for
1.8 V +-5 % and -40 to 125 C. A charge-pump PLL with an LC oscillator
multiplies a 100 MHz reference by 30. With spread on, two stacked sigma-delta
modulators move the multi-modulus divider along a Hershey-Kiss frequency
profile 4500 ppm deep at 31.25 kHz, and one register bit selects the plain
triangular profile.

```
 ref 100 MHz --> PFD --up/dn--> CP --> LF --vtune--> VCO == coil (pi model, outside)
 (50 ohm)         ^              ^icp[5:0] ^force     | band[3:0]
                  |              |         |          +--> OUTBUF --> clk_p / clk_n
                  |fb            |         |          v
                  +------------ MMD <---- p[3:0] <-- LOGIC (registers, slope and
                                 |                   division modulators)
                                 +---- clk_div ----> 
 BIAS --> ibias to CP, VCO, MMD, OUTBUF; force voltages to LF
```

## 1. Results

The table lists every figure measured so far. Each names the run that made it
and whether it comes from the model, the schematic or an extracted layout.
Nothing has been drawn or extracted yet, and the phase-domain model is not
built, so every figure below is from schematics.

RESULTS_TABLE

The rows of the specification that are not met or not built yet are listed,
each with its reason, in `signoff/pending`, which CI prints at the end of
every run.

## 2. Building and testing

Two commands do all the set-up and work, from the repository root:

| Command | What it does |
|---|---|
| `make` | Netlists the schematics and runs the closed-loop lock bench at the typical corner |
| `make test` | Runs the project's own unit tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

`make dev` writes the corner headers that the block development decks in
`benches/` include. `.ci/run` installs what CI needs and calls `make test` on
a clean clone.

The project needs these tools on the path: `signoff` (the project's sign-off
command), ngspice 45 with XSPICE and d_cosim, xschem, Icarus Verilog, Yosys
and tclsh with tcllib, and the sky130A PDK under `$PDK_ROOT`. Only a last line
of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list.

## 3. Repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf blocks as xschem schematics, one block a file |
| `spice/` | The coil's pi model and the top level that joins the blocks |
| `rtl/` | Synthesisable SystemVerilog of the logic |
| `tb/` | Icarus testbenches and the d_cosim wrapper of the logic |
| `benches/` | ngspice decks and Tcl bench scripts |
| `tests/` | Unit tests, test inputs made here (`cases/`), fault patches (`faults/`) |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet notes, review table, design failure notes and plots |
