# Weir

Weir is one column of a CMOS image sensor readout on SKY130. A cascoded current sink biases the pixel source
follower on a 1 pF column line, and a 10-bit, 1 MS/s successive-approximation converter digitises the line.
The converter cancels the kT/C noise of its sampling capacitor: the sample is taken on C2 behind a
single-stage preamp at PHI2 falling, half a clock after PHI1 opens the preamp's autozero loop, so the charge
frozen on the CDAC's top plate at PHI1 falling is cancelled and kT/C2 is divided by the preamp gain. That holds
the sampling capacitance C1 under 64 fF (the technique of "A 13b 0.005mm2 40MS/s SAR ADC with kT/C Noise
Cancellation", ISSCC 2020, paper 16.5).

```
pixel (bench) --COL (1 pF)--+--[sf_load]           VREFP VREFN (bench)
                            |                         |     |
                            +--TG--bottom plates--[cdac: 4b MSB | bridge | 6b LSB]
                                                      | XT
                      PHI1 (PO to XT) +---------------+
                                      |               |
                                      +-[preamp, -A]--+--PO--||C2||--VX--[StrongARM]--[SR]--CMP
                                                                     |
                                                            PHI2 to VCM
[bias_gen] IREF, PDA -> VBN, VBNC (sf_load), VBC (preamp), VCM
[controller] CLK, RSTN, PD, CMP -> PDA, SAMPLE, PHI1, PHI2, LCLK, D[9:0], DOUT[9:0], DRDY
```

## Results

RESULTS_TABLE

## Use

Two commands do all the set-up on a machine with the tools below. The first builds the gm/ID tables and the
controller netlist and converts eight DC levels on the whole column at the typical corner, printing the codes.
The second runs the tests: the Python cases, then `signoff run` on every configuration in signoff/.

    make convert
    make check

The project needs ngspice, Yosys (with read_slang), Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and
pytest (installed by `make deps`), and `signoff`, the sign-off command of this machine. `signoff run` ends with
one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is listed
in signoff/pending, which `make check` prints first.

## Blocks

| cell | file | ports |
|---|---|---|
| sf_load | cells/sf_load.spice | COL VBN VBNC VSS |
| cdac | cells/cdac.spice, cells/cdac_switch.spice | COL VREFP VREFN VCM XT D9..D0 SAMPLE PHI1 VDDA VSS |
| comparator_core | cells/comparator_core.spice | XT CMP VCM VBP VBC PHI1 PHI2 LCLK VDDA VSS |
| bias_gen | cells/bias_gen.spice | IREF PDA VBN VBNC VBP VBC VCM VDDA VSS |
| controller | rtl/controller.sv | CLK RSTN PD CMP PDA SAMPLE PHI1 PHI2 LCLK D[9:0] DOUT[9:0] DRDY |
| weir_column | cells/weir_column.spice | COL VREFP VREFN IREF PD CLK RSTN DOUT9..DOUT0 DRDY VDDA VDDD VSS |

The controller is synthesised by Yosys to sky130_fd_sc_hd (`make controller`), and python/weir/netlist.py writes
the SPICE netlist that the column includes, so the logic runs in ngspice as the kit's cell transistors. Each
device in cells/ carries its gm/ID and L from the tables that `make gmid` builds (python/weir/gmid.py). The pixel
(bench/pixel.spice) is a bench model: a 3.3 V follower of 4 um by 0.5 um with a PMOS row switch (ROW active low).

Design choices that differ from the first plan are in doc/design_review.rst, and each design failure met on
the way is in doc/design_notes.rst.

## CI

.ci/run installs the Python packages, checks that the tools are present and calls `make check`, printing the
time of each step. CI_FACTS
