Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.
Entries are kept when the fix lands, so the same trap is not met twice.

Sequencer synthesis mapped latches to isolation cells
-----------------------------------------------------

Yosys mapped the input latches to ``sky130_fd_sc_hd__lpflow_inputisolatch_1``,
and ABC picked ``lpflow_isobufsrc`` for one gate. These cells belong to the
power-gating family and need a switched supply. Both ``dfflibmap`` and ``abc``
now run with ``-dont_use *lpflow*``, and the latches map to ``dlxtp_1``.

Synthesised netlist check reported undriven outputs
---------------------------------------------------

``check -assert`` reported every output as undriven because Yosys did not know
the direction of the kit cells' pins. The Liberty is now read with
``read_liberty -lib`` before the RTL, so the check sees real drivers.
