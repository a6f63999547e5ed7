
# CACE Summary for hawkcmp_comparator

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Trip error           | ngspice              | trip_error           |          -50 nA |   1.334 nA |            ​ |          ​ |        50 nA |  13.963 nA |   Pass ✅    |
| Trip error, slow ramp | ngspice              | transfer             |             any |          ​ |            ​ |          ​ |          any |          ​ |   Skip 🟧    |
| Trip error, all corners | ngspice              | trip_error_all       |             any |          ​ |            ​ |          ​ |          any |          ​ |   Skip 🟧    |
| Trip error at 5 nA   | ngspice              | trip_error_5nA       |             any |          ​ |            ​ |          ​ |          any |          ​ |   Skip 🟧    |
| Delay (tt)           | ngspice              | tpd                  |               ​ |          ​ |            ​ |          ​ |         5 ns |  22.040 ns |   Fail ❌    |
| Energy per decision  | ngspice              | energy               |               ​ |          ​ |            ​ |          ​ |          any |          ​ |   Skip 🟧    |
| Delay (corners)      | ngspice              | tpd_corners          |               ​ |          ​ |            ​ |          ​ |        10 ns |          ​ |   Skip 🟧    |
| Delay, 1 uA overdrive | ngspice              | tpd_paper            |               ​ |          ​ |            ​ |          ​ |          any |          ​ |   Skip 🟧    |
| Delay at a threshold / at 10 uA | ngspice              | tpd_thr              |               ​ |          ​ |            ​ |          ​ |        1.5 x |          ​ |   Skip 🟧    |
| Delay at the flash thresholds | ngspice              | tpd_thr_ns           |               ​ |          ​ |            ​ |          ​ |          any |          ​ |   Skip 🟧    |
| Bias reference current | ngspice              | ibias                |             any |          ​ |            ​ |          ​ |          any |          ​ |   Skip 🟧    |
| Start-up, output level | ngspice              | startup              |         0.9 V/V |          ​ |            ​ |          ​ |            ​ |          ​ |   Skip 🟧    |
| Start-up, supply current | ngspice              | startup_idd          |            5 uA |          ​ |            ​ |          ​ |            ​ |          ​ |   Skip 🟧    |
| Input compliance     | ngspice              | compliance           |          0.25 V |    0.622 V |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Input pin voltage at 20 uA | ngspice              | pin_voltage          |               ​ |          ​ |            ​ |          ​ |          any |          ​ |   Skip 🟧    |
| Input resistance     | ngspice              | rin                  |               ​ |          ​ |            ​ |          ​ |      10 kohm | 7.706 kohm |   Pass ✅    |
| Input resistance at 0.5 uA | ngspice              | rin_low              |               ​ |          ​ |            ​ |          ​ |      10 kohm |          ​ |   Skip 🟧    |
| Supply current       | ngspice              | idd                  |               ​ |          ​ |            ​ |          ​ |        60 uA |  39.350 uA |   Pass ✅    |
| Supply current, balanced | ngspice              | idd_balanced         |           20 uA |  33.474 uA |            ​ |          ​ |        60 uA |  33.474 uA |   Pass ✅    |
| VOH                  | ngspice              | voh                  |         0.9 V/V |  1.000 V/V |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| VOL                  | ngspice              | vol                  |               ​ |          ​ |            ​ |          ​ |      0.1 V/V |  0.000 V/V |   Pass ✅    |
| Line-step margin     | ngspice              | line_step            |             0 V |    0.810 V |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Offset, 3 sigma      | ngspice              | offset               |               ​ |          ​ |            ​ |          ​ |       300 nA |          ​ |   Skip 🟧    |
| Width                | magic_area           | width                |               ​ |          ​ |            ​ |          ​ |       100 um |          ​ |   Skip 🟧    |
| Height               | magic_area           | height               |               ​ |          ​ |            ​ |          ​ |       100 um |          ​ |   Skip 🟧    |

