| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF against its nominal value (0.50 V at range 0, 0.80 V at range 1), transistors | at least -1, at most 1 | -0.86731 | % | tt range=1 | -0.86731 | -0.86116 | met on the schematic |
| VREF against its nominal value over -20 to 110 C, transistors | at least -3, at most 3 | -1.0911 | % | tt range=1 temp=110 | -1.0911 | -0.74963 | met on the schematic |
