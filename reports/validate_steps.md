# Step-size study (`yaps validate --step-study`)

Base n+0mV_p+0mV_0C; steps tried (mV for Vth, C for T): 5 10 20. Per entry the central difference D(h) is fitted as f' + f'''h^2/6 and `chooseStepSize` minimises |f'''|h^2/6 + noise/h with the entry kind's measured noise (largest |default - tight| run difference: capacitance 1.394e-06; leakage 0; power 8.734e-05; timing 0.001233; ).

| cell | axis | kind | entries | median h* | 10th pct h* | 90th pct h* | median |D(hmax)-D(hmin)|/|D(hmin)| |
|---|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_2 | dVthn | leakage | 3 | 5 | 5 | 5 | 5.660% |
| lpflow_clkbufkapwr_2 | dVthn | power | 98 | 20 | 20 | 20 | 0.889% |
| lpflow_clkbufkapwr_2 | dVthn | timing | 196 | 20 | 20 | 20 | 0.646% |
| lpflow_clkbufkapwr_2 | dVthp | leakage | 3 | 5 | 5 | 5 | 4.641% |
| lpflow_clkbufkapwr_2 | dVthp | power | 98 | 20 | 20 | 20 | 0.218% |
| lpflow_clkbufkapwr_2 | dVthp | timing | 196 | 20 | 20 | 20 | 0.260% |
| lpflow_clkbufkapwr_2 | T | leakage | 3 | 5 | 5 | 5 | 49.406% |
| lpflow_clkbufkapwr_2 | T | power | 98 | 20 | 20 | 20 | 0.666% |
| lpflow_clkbufkapwr_2 | T | timing | 196 | 20 | 20 | 20 | 0.340% |
