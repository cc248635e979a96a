"""Layout-derived device parameters: what the layout gives each transistor beyond W and L.

    geometry.py   the kit GDS read with KLayout: every gate's W, L and diffusion on each side
                  (BSIM4 length-of-diffusion sa/sb/sd), layers and rule poly.7 from the kit's
                  DRC deck
    annotate.py   those values (and Magic's junction area and perimeter) written onto the
                  extracted netlist, onto our own netlist by device correspondence, or, for a
                  cell with no kit layout, the kit's minimum diffusion extension
    factors.py    the layout factors one at a time against the kit's tables (report/layout_factors.txt)
"""
