# thin_device_voltage, attempt 1

Run: `signoff run signoff/adc.toml` on commit 0eebe09, bench `sha_sfdr` (stress run of six cycles with every node saved), schematic.

| Corner | thin_vmax_v | Worst device | thin_vmax_cells_v (own cells only) | Worst own device |
|---|---|---|---|---|
| tt | 2.619 | xs1.xsub.xp7.xset.x0 (d-g), NOR2 of a comparator latch | 2.191 | xs1.xsub.xp7.xmas (d-b), preamplifier input |
| ss_cold | 2.098 | xs1.xmdac.xu2.x3 (d-s), NAND3 of the MDAC1 decoder | 1.984 | xs1.xmdac.xmsp0p (d-g) |
| ff_hot | 2.518 | xs1.xmdac.xu6.x3 (d-s), NAND3 of the MDAC1 decoder | 2.443 | xs1.xsub.xn7.xmar (d-b), preamplifier input |

Design as run: comparator with a static preamplifier (res_high_po loads W=0.35 L=50) ahead of a StrongARM latch, sky130_fd_sc_hd NOR2 set-reset latch, MDAC decoder of NAND3, NOR3, XOR2, NAND2 and inverters.

Analysis: the standard-cell netlists of the kit carry no ad, as, pd or ps, so the node between two series devices has only overlap capacitance and is pushed 0.6 to 0.8 V past a rail when the stack turns off. The preamplifier outputs sit near VDD when far from balance and are lifted 0.46 V above VDD by the latch reset through the gate-drain capacitance of the latch input pair.

Next: simulate the standard cells from their extracted layout, and hold the preamplifier outputs during the latch reset.
