# Tank tuning: array range and code table

The first code table (2, 4, 6 for ss, tt, ff) came from the load bench with an estimate of the
quad and buffer load. In the whole generator at ss_cold, code 2 put the tank at 2.395 GHz, so the
swing fell from 1.13 V at 2.40 GHz to 0.69 V at 2.48 GHz and the rejection with it. At ff_hot
even code 7 only reached 2.465 GHz.

The tune bench now measures the tank's centre against code on the whole generator. We enlarged
every array unit by 25 % so that the array covers the ss to ff spread, and took the table from
that bench: code 0 at ss_cold (2.460 GHz), 3 at tt (2.422 GHz) and 6 at ff_hot (2.421 GHz).
