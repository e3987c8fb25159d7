Design failures
===============

Each entry is a failure met while designing a block, the logic or the closed-loop benches, with its cause and the fix that was kept.

Logic and co-simulation
-----------------------

Straps loaded by asynchronous-load flops
   Loading the preset straps into the registers while ``rst_n`` was low made Yosys infer asynchronous-load flops, which the stock ASAP7 flop mapping leaves unmapped, and turned the hold-only registers into latches. Each domain now reads its straps in place of its registers until the first clock edge after reset, with constant-reset flops.

Straps not loaded in Verilator
   With ``rst_n`` already low at time zero, Verilator saw no reset edge, so the straps never loaded unless a clock edge came during reset. The library is built with ``--x-initial-edge``.

Two co-simulation libraries in one run
   Every library that ``vlnggen`` links exports the same class names, and ngspice crashed with the logic and the behavioural divider in one deck. Each library is relinked with ``-Bsymbolic``, and each d_cosim model has its own ``irreversible`` value.

Ports wider than 32 bits
   The d_cosim shim sets bits with 32-bit shifts, and Verilator orders ports by word size, so a single 77-bit input vector was corrupted. The wrapper has three input ports of 17 to 32 bits, which keep their declaration order.

Pump enabled while reset was held
   With the preset strap set, ``cp_en`` was high during reset, so a preset phase error was pumped before the run was released and the start depended on the reset length. The pump now turns on at the first reference edge after reset.

Closed-loop benches
-------------------

Steps held at 1 ps
   ``tran 1p 16n`` with no maximum step made ngspice take 1 ps steps throughout, 16,000 steps for 16 ns of the delay-line trim. Every transient now gives its maximum step explicitly.

Operating point solved for every trim setting
   One transient a delay-line setting repeated an operating point of about 50 s each time, and a measure result did not survive into the next analysis. The trim now steps the codes between ckdiv pulses in one transient and prints each delay, and the full scale is computed in Python.

Oscillator characterised in one stepped transient
   Stepping band or vctrl inside one transient gave frequencies up to 18 % low, because the ring's filtered tail node and bias slew slowly after a large step. Each oscillator point now starts from its own operating point. Small steps in lock are not affected.

Kit buffer input driven through 100 ohm
   A pulse source through 100 ohm into a kit buffer input gives a node with a sub-picosecond time constant, and the transient stopped with a time step too small on that node. Clock sources now drive kit inputs through 1 kohm, which still gives edges of a few ps.
