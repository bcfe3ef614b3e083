| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest band at its fastest fine code, the drawn oscillator cell alone with its extracted wiring | at least 480 | 799.3 | MHz | tt | 799.3 | 799.3 | met |
