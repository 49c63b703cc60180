# Production trim sweep

Production trims every part once, at 1.2 V and 25 C, and the code found there must read the whole supply and temperature range with zero errors and at least 90 mV of split. This is checked at every process corner by the sweep bench of production/production.toml. At each corner it runs trim_read and the 10-sample offset draw at 1.2 V and 25 C, runs the trim search on the model made from them, and then runs trim_read at the chosen code at 1.08 and 1.32 V, each at -40 and 125 C. trim_read reads the far word and its pair neighbour, which hold inverse data, so the split below is the least over the four bits and both words, and the errors count the bits of those reads that are wrong or undecided.

Each sign-off corner keeps its process and its interconnect corner through the sweep, so only the supply and the temperature move. The ss and ff corners select the kit's wcs and bcs resistor and capacitor models, which none of the macro's devices or wire estimates uses.

| Corner | Interconnect | First error-free code | Chosen code | Flags | Supply (V) | Temperature (C) | Errors | Split at the code (mV) | Result |
|---|---|---|---|---|---|---|---|---|---|
| tt | typical | 2 | 4 | none | 1.08 | -40 | 0 | 279.7 | met |
| tt | typical | 2 | 4 | none | 1.08 | 125 | 0 | 242.2 | met |
| tt | typical | 2 | 4 | none | 1.32 | -40 | 0 | 310.3 | met |
| tt | typical | 2 | 4 | none | 1.32 | 125 | 0 | 271.7 | met |
| ss | wcs | 2 | 4 | none | 1.08 | -40 | 0 | 261.4 | met |
| ss | wcs | 2 | 4 | none | 1.08 | 125 | 0 | 242.5 | met |
| ss | wcs | 2 | 4 | none | 1.32 | -40 | 0 | 302.0 | met |
| ss | wcs | 2 | 4 | none | 1.32 | 125 | 0 | 252.2 | met |
| ff | bcs | 2 | 4 | none | 1.08 | -40 | 0 | 296.4 | met |
| ff | bcs | 2 | 4 | none | 1.08 | 125 | 0 | 238.7 | met |
| ff | bcs | 2 | 4 | none | 1.32 | -40 | 0 | 327.3 | met |
| ff | bcs | 2 | 4 | none | 1.32 | 125 | 0 | 265.6 | met |
| sf | typical | 2 | 4 | none | 1.08 | -40 | 0 | 251.9 | met |
| sf | typical | 2 | 4 | none | 1.08 | 125 | 0 | 211.3 | met |
| sf | typical | 2 | 4 | none | 1.32 | -40 | 0 | 280.7 | met |
| sf | typical | 2 | 4 | none | 1.32 | 125 | 0 | 231.8 | met |
| fs | typical | 2 | 4 | none | 1.08 | -40 | 0 | 299.8 | met |
| fs | typical | 2 | 4 | none | 1.08 | 125 | 0 | 264.6 | met |
| fs | typical | 2 | 4 | none | 1.32 | -40 | 0 | 339.1 | met |
| fs | typical | 2 | 4 | none | 1.32 | 125 | 0 | 299.6 | met |

The worst point is sf at 1.08 V and 125 C, with 0 errors and 211.3 mV of split at the code found at 1.2 V and 25 C. Every point that ran reads with zero errors and at least 90 mV of split.

## Split at every code

Each trim_read run reads every code, so the split that a part with another chosen code would have at the same end is known too. A part whose first error-free code at the trim point is 1 is trimmed to code 3.

| Corner | Supply (V) | Temperature (C) | Split at codes 0 to 7 (mV) | Codes with errors |
|---|---|---|---|---|
| tt | 1.08 | -40 | -0.3, 16.9, 99.4, 201.4, 279.7, 344.5, 403.1, 574.3 | 0 |
| tt | 1.08 | 125 | -0.2, 11.3, 74.5, 162.0, 242.2, 321.7, 392.8, 495.0 | 0 |
| tt | 1.32 | -40 | -0.4, 13.3, 96.6, 209.6, 310.3, 404.6, 500.1, 660.3 | 0 |
| tt | 1.32 | 125 | -0.3, 10.8, 76.2, 175.6, 271.7, 367.3, 469.4, 581.9 | 0 |
| ss | 1.08 | -40 | -0.3, 8.3, 90.2, 188.3, 261.4, 318.0, 367.7, 504.0 | 0 |
| ss | 1.08 | 125 | -0.3, 8.8, 73.1, 160.2, 242.5, 314.7, 380.0, 480.7 | 0 |
| ss | 1.32 | -40 | -0.4, 6.6, 83.8, 197.2, 302.0, 389.7, 459.5, 602.1 | 0 |
| ss | 1.32 | 125 | -0.3, 4.6, 61.1, 157.9, 252.2, 347.2, 441.3, 557.5 | 0 |
| ff | 1.08 | -40 | -0.3, 20.5, 114.1, 210.4, 296.4, 373.0, 477.5, 633.6 | 0 |
| ff | 1.08 | 125 | -0.2, 12.1, 72.5, 158.6, 238.7, 313.0, 386.5, 486.6 | 0 |
| ff | 1.32 | -40 | -0.4, 16.2, 100.4, 219.9, 327.3, 427.8, 536.6, 691.1 | 0 |
| ff | 1.32 | 125 | -0.2, 10.1, 75.2, 170.4, 265.6, 359.3, 456.3, 572.3 | 0 |
| sf | 1.08 | -40 | -0.3, 8.5, 82.5, 166.7, 251.9, 321.7, 375.5, 446.6 | 0 |
| sf | 1.08 | 125 | -0.2, 6.1, 59.2, 136.9, 211.3, 285.7, 354.5, 429.2 | 0 |
| sf | 1.32 | -40 | -0.3, 7.8, 74.9, 181.9, 280.7, 374.8, 454.2, 561.2 | 0 |
| sf | 1.32 | 125 | -0.2, 2.0, 49.5, 150.4, 231.8, 322.3, 408.8, 505.9 | 0 |
| fs | 1.08 | -40 | -0.4, 29.5, 132.3, 227.8, 299.8, 380.0, 481.9, 735.2 | 0 |
| fs | 1.08 | 125 | -0.3, 18.3, 91.6, 182.1, 264.6, 348.3, 463.3, 595.5 | 0 |
| fs | 1.32 | -40 | -0.4, 17.9, 113.9, 234.5, 339.1, 436.0, 572.8, 779.4 | 0 |
| fs | 1.32 | 125 | -0.3, 16.1, 94.2, 201.0, 299.6, 399.7, 523.5, 669.6 | 0 |

The least split at code 3 over these points is 136.9 mV, at sf, 1.08 V and 125 C.

## Runs

The table is written by scripts/production_sweep.py from the runs below, each `signoff sim production/production.toml sweep --corner C -j 1 --out build/runs/production-C`.

| Corner | Run | Exit | CPU (s) | Wall (s) |
|---|---|---|---|---|
| tt | production-tt | 0 | 926.9 | 1001.4 |
| ss | production-ss | 0 | 939.4 | 1032.9 |
| ff | production-ff | 0 | 924.0 | 998.0 |
| sf | production-sf | 0 | 928.3 | 946.6 |
| fs | production-fs | 0 | 923.1 | 937.6 |

The runs took 4642 CPU-seconds in all.
