# Trim readings and the tester's drive

The trim search reads the filter's differential output while both inputs carry the same 30 MHz tone. At the kept code the filter's own CM-to-DM gain is under 1e-6, so any differential part of the drive itself shows up in the reading and swamps it. A 0.1 % amplitude difference between the two 50 ohm sources is a differential input of 1e-3 of the tone. The filter's differential gain at 30 MHz is about 0.028, six times past its 5 MHz corner on a second-order roll-off, so the difference reaches the output at about 2.7e-5 of the tone, sixty times the null.

`make tester` runs the filter trim search at tt_1v80_27 with the extracted OTA and one pair 1 % wider, once with an ideal drive and then with each of two imbalanced drives, each without and with the lead exchange. It ran on the sources of commit 7b9977a.

| Drive | Kept code | Rejection at that code (dB) | Lost against the ideal drive (dB) |
|---|---|---|---|
| ideal | 12 | 127.4 | 0 |
| lead p 0.1 % larger | 0 | 112.5 | 14.9 |
| lead p 0.1 % larger, leads exchanged | 12 | 127.4 | 0 |
| lead p 0.057 degree ahead (5.3 ps) | 1 | 113.4 | 14.0 |
| lead p 0.057 degree ahead, leads exchanged | 12 | 127.4 | 0 |

The rejection column is read from the ideal drive's readings at the kept code, so it is what the part gives in use once trimmed with that drive.

## Drive balance for a plain reading

The bench also works out how large the drive's leak may grow before the kept code moves. With the ideal readings (4.26e-7 at code 12, 4.41e-7 at code 11, 4.76e-7 at code 13) the margin is small, because the readings near the null differ by a few percent. Code 12 holds while the amplitude difference stays under 2.75 ppm with lead p larger or 9.24 ppm with lead n larger, and while the skew stays under 0.093 mdeg (8.6 fs) with lead p ahead or 0.32 mdeg with lead n ahead. Past those the search keeps code 11 or 13 and gives up 0.3 to 1 dB. No production tester holds its two sources that close, so a single reading per code is not a usable procedure.

## The lead exchange

`itaki/trim.py` takes each reading twice when asked (`exchange`), the second time with the drive's two leads exchanged at the filter's pins, and averages the two complex readings. The filter's own CM-to-DM part is the same in both readings, while the part that the drive's imbalance adds changes sign, so the mean keeps only the filter's part. In the bench the averaged readings matched the ideal ones within 1.6e-11 (amplitude case) and 2.2e-11 (skew case), under 1e-4 of the reading at the null, and both exchanged searches kept code 12.

The exchange cancels the source's imbalance only. The two paths from the exchange point to the pins (the fixture's traces, the probe card, the package) are not exchanged, so their own difference stays in the reading. That difference must be held inside the plain-reading limits above, a few ppm and a fraction of a millidegree at 30 MHz, which means the exchange must sit as close to the pins as the fixture allows. The background trim, which reads the null from a master OTA on chip, takes the drive out of the reading altogether.

## What was not run

The bench runs at tt_1v80_27 only, with the width imbalance. A fixture imbalance after the exchange point, noise in the readings and a drive imbalance that drifts between the two readings of a code were not simulated.
