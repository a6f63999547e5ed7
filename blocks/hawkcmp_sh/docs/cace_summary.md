
# CACE Summary for hawkcmp_sh

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Settling error, 200 ns sample | ngspice              | settle_err           |         -100 nA |          ​ |            ​ |          ​ |       100 nA |          ​ |   Skip 🟧    |
| Shortest sampling time | ngspice              | t_sample_min         |               ​ |          ​ |            ​ |          ​ |       200 ns |          ​ |   Skip 🟧    |
| Sample-to-hold error | ngspice              | hold_error           |          -50 nA |          ​ |            ​ |          ​ |        50 nA |          ​ |   Skip 🟧    |
| Sample-to-hold error, no dummy | ngspice              | hold_error_nodummy   |             any |          ​ |            ​ |          ​ |          any |          ​ |   Skip 🟧    |
| Hold droop over 1 us (ff 1.98 V 125 C) | ngspice              | droop                |          -50 nA |          ​ |            ​ |          ​ |        50 nA |          ​ |   Skip 🟧    |
| Hold droop over 1 us, every PVT point | ngspice              | droop_all            |          -50 nA |          ​ |            ​ |          ​ |        50 nA |          ​ |   Skip 🟧    |
| Error after a start with g at vdd | ngspice              | startup              |          -50 nA |          ​ |            ​ |          ​ |        50 nA |          ​ |   Skip 🟧    |
| Error over the out range | ngspice              | compliance           |          -50 nA |          ​ |            ​ |          ​ |        50 nA |          ​ |   Skip 🟧    |
| Droop over the out range | ngspice              | compliance_droop     |          -50 nA |          ​ |            ​ |          ​ |        50 nA |          ​ |   Skip 🟧    |
| Error with mismatch, 3 sigma | ngspice              | mc_error             |               ​ |          ​ |            ​ |          ​ |        50 nA |          ​ |   Skip 🟧    |
| Switch Ron, bootstrapped | ngspice              | ron                  |               ​ |          ​ |            ​ |          ​ |          any |          ​ |   Skip 🟧    |
| Switch Ron, plain gate | ngspice              | ron_plain            |               ​ |          ​ |            ​ |          ​ |          any |          ​ |   Skip 🟧    |
| Ron spread over supply, bootstrapped | ngspice              | ron_ratio            |               ​ |          ​ |            ​ |          ​ |          any |          ​ |   Skip 🟧    |
| Ron spread over supply, plain gate | ngspice              | ron_ratio_plain      |               ​ |          ​ |            ​ |          ​ |          any |          ​ |   Skip 🟧    |
| Supply current, clocked | ngspice              | idd                  |               ​ |          ​ |            ​ |          ​ |        60 uA |  35.228 uA |   Pass ✅    |
| Supply current, static | ngspice              | idd_static           |               ​ |          ​ |            ​ |          ​ |          any |          ​ |   Skip 🟧    |
| Device stress        | ngspice              | stress               |               ​ |          ​ |            ​ |          ​ |      2.079 V |          ​ |   Skip 🟧    |
| Device stress, first cycle from power-up | ngspice              | stress_startup       |               ​ |          ​ |            ​ |          ​ |          any |          ​ |   Skip 🟧    |
| Held-current noise (rms) | ngspice              | noise                |               ​ |          ​ |            ​ |          ​ |          any |          ​ |   Skip 🟧    |
| Area                 | magic_area           | area                 |               ​ |          ​ |            ​ |          ​ |   12000 um^2 |          ​ |   Skip 🟧    |
| Co-simulation, wrong decisions | ngspice              | cosim_errors         |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |
| Co-simulation, smallest difference decided correctly | ngspice              | cosim_min_diff       |               ​ |          ​ |            ​ |          ​ |          any |          ​ |   Skip 🟧    |
| Co-simulation, decision time | ngspice              | cosim_tdec           |               ​ |          ​ |            ​ |          ​ |          any |          ​ |   Skip 🟧    |

