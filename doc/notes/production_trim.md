# Production trim sweep

Production trims every part once, at 1.2 V and 25 C, and the code found there must read the whole supply and temperature range with zero errors and at least 90 mV of split. This is checked at every process corner by the sweep bench of production/production.toml. At each corner it runs trim_read and the 10-sample offset draw at 1.2 V and 25 C, runs the trim search on the model made from them, and then runs trim_read at the chosen code at 1.08 and 1.32 V, each at -40 and 125 C. trim_read reads the far word and its pair neighbour, which hold inverse data, so the split below is the least over the four bits and both words, and the errors count the bits of those reads that are wrong or undecided.

Each sign-off corner keeps its process and its interconnect corner through the sweep, so only the supply and the temperature move. The ss and ff corners select the kit's wcs and bcs resistor and capacitor models, which none of the macro's devices or wire estimates uses.

| Corner | Interconnect | First error-free code | Chosen code | Flags | Supply (V) | Temperature (C) | Errors | Split at the code (mV) | Result |
|---|---|---|---|---|---|---|---|---|---|
| tt | typical | 1 | 3 | none | 1.08 | -40 | 0 | 227.2 | met |
| tt | typical | 1 | 3 | none | 1.08 | 125 | 0 | 189.8 | met |
| tt | typical | 1 | 3 | none | 1.32 | -40 | 0 | 261.0 | met |
| tt | typical | 1 | 3 | none | 1.32 | 125 | 0 | 216.9 | met |
| ss | wcs | 1 | 3 | none | 1.08 | -40 | 0 | 218.6 | met |
| ss | wcs | 1 | 3 | none | 1.08 | 125 | 0 | 198.0 | met |
| ss | wcs | 1 | 3 | none | 1.32 | -40 | 0 | 246.0 | met |
| ss | wcs | 1 | 3 | none | 1.32 | 125 | 0 | 221.0 | met |
| ff | bcs | 1 | 3 | none | 1.08 | -40 | 0 | 241.8 | met |
| ff | bcs | 1 | 3 | none | 1.08 | 125 | 0 | 196.7 | met |
| ff | bcs | 1 | 3 | none | 1.32 | -40 | 0 | 271.8 | met |
| ff | bcs | 1 | 3 | none | 1.32 | 125 | 0 | 219.8 | met |
| sf | typical | 1 | 3 | none | 1.08 | -40 | 0 | 206.8 | met |
| sf | typical | 1 | 3 | none | 1.08 | 125 | 0 | 169.5 | met |
| sf | typical | 1 | 3 | none | 1.32 | -40 | 0 | 229.8 | met |
| sf | typical | 1 | 3 | none | 1.32 | 125 | 0 | 192.4 | met |
| fs | typical | 1 | 3 | none | 1.08 | -40 | 0 | 242.4 | met |
| fs | typical | 1 | 3 | none | 1.08 | 125 | 0 | 223.4 | met |
| fs | typical | 1 | 3 | none | 1.32 | -40 | 0 | 284.9 | met |
| fs | typical | 1 | 3 | none | 1.32 | 125 | 0 | 240.6 | met |

The worst point is sf at 1.08 V and 125 C, with 0 errors and 169.5 mV of split at the code found at 1.2 V and 25 C. Every point that ran reads with zero errors and at least 90 mV of split.

## Split at every code

Each trim_read run reads every code, so the split that a part with another chosen code would have at the same end is known too. A part whose first error-free code at the trim point is 1 is trimmed to code 3.

| Corner | Supply (V) | Temperature (C) | Split at codes 0 to 7 (mV) | Codes with errors |
|---|---|---|---|---|
| tt | 1.08 | -40 | -0.5, 38.0, 141.8, 227.2, 295.3, 381.4, 556.1, 724.9 | 0 |
| tt | 1.08 | 125 | -0.4, 22.5, 103.0, 189.8, 266.1, 349.5, 464.0, 600.9 | 0 |
| tt | 1.32 | -40 | -0.5, 28.4, 141.0, 261.0, 352.7, 460.4, 637.6, 819.5 | 0 |
| tt | 1.32 | 125 | -0.4, 20.8, 109.4, 216.9, 315.9, 427.1, 555.9, 699.6 | 0 |
| ss | 1.08 | -40 | -0.5, 27.6, 127.1, 218.6, 275.9, 342.5, 522.8, 733.0 | 0 |
| ss | 1.08 | 125 | -0.4, 22.4, 106.7, 198.0, 271.5, 343.2, 464.5, 626.5 | 0 |
| ss | 1.32 | -40 | -0.5, 22.0, 132.1, 246.0, 335.5, 424.6, 589.8, 813.0 | 0 |
| ss | 1.32 | 125 | -0.5, 18.4, 114.7, 221.0, 320.4, 420.9, 558.8, 723.7 | 0 |
| ff | 1.08 | -40 | -0.4, 43.1, 147.3, 241.8, 322.9, 435.5, 606.1, 739.2 | 0 |
| ff | 1.08 | 125 | -0.3, 25.6, 106.7, 196.7, 269.6, 358.6, 458.2, 571.9 | 0 |
| ff | 1.32 | -40 | -0.5, 38.3, 155.1, 271.8, 372.4, 504.6, 669.4, 830.4 | 0 |
| ff | 1.32 | 125 | -0.4, 26.5, 111.2, 219.8, 314.8, 422.7, 539.6, 663.2 | 0 |
| sf | 1.08 | -40 | -0.5, 26.8, 119.8, 206.8, 281.1, 340.3, 435.5, 624.0 | 0 |
| sf | 1.08 | 125 | -0.4, 16.1, 87.8, 169.5, 248.8, 323.4, 404.9, 521.0 | 0 |
| sf | 1.32 | -40 | -0.5, 18.5, 120.5, 229.8, 324.4, 414.7, 539.3, 720.7 | 0 |
| sf | 1.32 | 125 | -0.4, 12.8, 97.6, 192.4, 289.5, 382.1, 487.1, 620.1 | 0 |
| fs | 1.08 | -40 | -0.5, 51.2, 158.8, 242.4, 313.2, 489.6, 691.2, 812.7 | 0 |
| fs | 1.08 | 125 | -0.4, 36.2, 130.2, 223.4, 305.5, 423.7, 562.6, 680.7 | 0 |
| fs | 1.32 | -40 | -0.5, 44.3, 166.8, 284.9, 385.4, 537.4, 738.2, 900.7 | 0 |
| fs | 1.32 | 125 | -0.4, 30.8, 128.1, 240.6, 349.0, 484.9, 629.9, 766.6 | 0 |

The least split at code 3 over these points is 169.5 mV, at sf, 1.08 V and 125 C.

## Runs

The table is written by scripts/production_sweep.py from the runs below, each `signoff sim production/production.toml sweep --corner C -j 1 --out build/runs/production-C`.

| Corner | Run | Exit | CPU (s) | Wall (s) |
|---|---|---|---|---|
| tt | production-tt | 0 | 948.1 | 947.0 |
| ss | production-ss | 0 | 953.3 | 952.1 |
| ff | production-ff | 0 | 934.5 | 933.4 |
| sf | production-sf | 0 | 927.7 | 926.2 |
| fs | production-fs | 0 | 913.2 | 911.6 |

The runs took 4677 CPU-seconds in all.
