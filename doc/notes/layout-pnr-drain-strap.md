# Layout: the PNR drain straps outran their track on a narrower pair

With the PNR pair narrowed from 56 to 40 um, Magic found 16 via2 enclosure errors in the load
cell. The script drew each drain strap 8 um wide, fixed, from the axis of the pair, and with a
narrower pair the via2 under the strap reached past the end of the m2 drain track.

The strap width now also follows the pair, at most 2 W_half - 1.8 um, and the script builds with
zero errors at pair widths of 40 and 56 um.
