Lane interfaces
===============

The conventions every block of the lane keeps, so that blocks designed apart fit in ``lw_rx``.
Ports and budgets are those of the Lewvane architecture, section 2; this page adds what it leaves
to the designers.

Netlist conventions
-------------------
- One block a file, ``spice/NAME.sp``, one ``.subckt NAME`` with the ports in the plan's order.
- Devices as the kit writes them: ``M... d g s b nmos_lvt L=2e-08 nfin=N`` (``pmos_lvt`` likewise);
  the sign-off tool renames them for the OSDI models.
- Every device carries junction areas and perimeters from its fin count by one rule: a diffusion
  of nfin x 27 nm (the fin pitch) by 35 nm on each side, so ``ADEJ = ASEJ = nfin x 9.45e-16 m2``
  and ``PDEJ = PSEJ = 2 x (nfin x 27 nm + 35 nm)``. The model cards' junction section is empty,
  so without them a device has almost no drain and source capacitance (a 10-fin nmos_lvt's
  drain: 0.11 fF without, 0.39 fF with them, at 0.35 V and 1 GHz, tt). The kit's cells keep
  their own netlists.
- Every resistor ``{R*rscale}``, every capacitor ``{C*cscale}``, and ``{cwire*cscale}`` from each
  local net of the block to vss (the estimated wire load; the doubled-load run sets twice that).
- Supplies are ports ``vdd`` and ``vss``; the bench feeds vdd from ``{vdd}``.
- Kit cells (``*_ASAP7_75t_L``) are instantiated with the kit's port order
  (``VSS VDD inputs... output``); the tool pulls their netlists from the kit.
- No ideal source, switch, delay or amplifier inside or between blocks.

Bias
----
- The bench's one reference is ``IREF`` = 50 uA flowing into ``lw_bias`` pin ``iref``.
- ``vbn`` (from ``lw_bias``, 0.353 V at tt) is the gate line of every NMOS tail and current cell.
  A 1-fin ``nmos_lvt`` at vbn sinks about 4.8 uA at V_DS = 0.1 V at tt; tails are sized in fins
  by simulation against the real ``lw_bias``.
- ``vcm`` (from ``lw_bias``) is 0.6 x vdd: the pads' common mode and the first CTLE stage's input
  common mode.
- ``lw_fine_dac`` and ``lw_dco`` have a port named ``iref`` (the plan's name): in ``lw_rx`` it is
  tied to ``vbn``, the line that sets their unit current.

Signal levels
-------------
- Analog data path (pads -> CTLE -> buffer -> samplers): differential, current-mode, output
  common mode of each stage 0.45-0.52 V at every corner, input common mode of the first stage
  0.40-0.45 V.
- DCO phases ``php<k>``/``phn<k>``, k = 0..7: differential outputs of ring cell k. Phase p of the
  lane (p = 0..15) fires at p x 39.0625 ps in the 625 ps period: phase k is ``php<k>`` against
  ``phn<k>``, phase k+8 is ``phn<k>`` against ``php<k>``.
- ``lw_ck2cmos`` instance p takes ``inp``/``inn`` = phase p's pair and gives rail-to-rail ``ck``
  (rising edge at phase p, drives sampler p's clock pin) and ``ckb`` (its complement, drives one
  kit inverter, INVx2_ASAP7_75t_L, in ``lw_ckdist``: a dummy on 13 phases; on phases 0, 4 and 12
  its output, which rises with phase p, clocks the retimer, detector and logic, ck0 through a
  second stage, BUFx4, for its fan-out). The kit inverters sit in a leaf block of their own
  because a command bench's netlist holds only the kit cells that its listed blocks use.
- ``lw_sampler`` evaluates while ``ck`` is high and precharges while it is low; its SR latch holds
  ``q`` (1 when inp > inn) and ``qb`` through the precharge. ``q`` of sampler p is retimer input
  ``s<p>``.
- Sampler p: p even is edge sampler E<p/2>, p odd is data sampler D<(p-1)/2>.
- Fine code: 8 bits, f0 the LSB; band code: 5 bits, b0 the LSB. Digital control pins are CMOS
  levels driven by kit buffers.

Simulation
----------
- Lane and block decks run with ``.options klu method=gear rshunt=1e9``: the default sparse
  solver stalled next to the XSPICE bridges and failed the ring's operating point, and rshunt
  gives the OSDI devices' internal thermal nodes a DC path. Steps of 1 ps (2 ps in the DCO
  frequency decks): larger ones made the step collapse at input edges.
- The loop's logic runs in one d_cosim instance a run (two crash ngspice); its gains and start
  code are set when the library is built (``-GINIT_FINE=...``).

Corners
-------
tt 0.70 V 25 C, ss 0.665 V 85 C (rscale = cscale = 1.15), ff 0.735 V 0 C (0.85), cwire
0.15 fF (Lewvane specification, section 2, and the locked limits).
