# Comparator layout

import sys

from drawing import PITCH, Cell, Row

cell = Cell("comparator", "spice/comparator.spice")

# place the rows, SW2 and its dummy beside U1
# Keep SW1 and SW3 left of U2, so that no line that moves after SW2 opens crosses the n2 track.
nmos = Row(cell, ["Xo2_n", "Xo1_n", "Xu3_n", "Xs_bn", "Xs_n", "Xr_bn", "Xr_n", "Xz_bn", "Xz_n", "Xzd_n",
                  "Xb_nd", "Xb_np", "Xsw1_n", "Xsw3_n", "Xu2_n", "Xu1_n", "Xsw2", "Xsw2_d"], rail="vssa")
pmos = Row(cell, ["Xo2_p", "Xo1_p", "Xu3_p", "Xs_bp", "Xs_p", "Xr_bp", "Xr_p", "Xz_bp", "Xz_p", "Xzd_p",
                  "Xsw1_p", "Xsw3_p", "Xb_pd", "Xu2_ps", "Xu1_ps"], rail="vdda", fingers={"Xsw3_p": 2}, shift=PITCH // 2)

# reach the plates of C1 from the n1 and n2 tracks
plate = max(nmos.right, pmos.right) + 3500
cell.pin("n1", plate - 600)
cell.pin("n2", plate - 2800)

# draw the rows and the channel between them
rails = cell.rows(nmos, pmos, 1000)

# draw C1, bottom plate (met3) on n1 and top plate (capm, met4) on n2
width, length = cell.size("Xc1")
middle = cell.tracks["n2"]
cell.mim(plate, middle, width, length)
cell.via2(plate - 600, cell.tracks["n1"])

# strap the top plate down to the n2 track
cell.box("met4", plate - 2500, middle - 250, plate + 300, middle + 250)
cell.box("met3", plate - 3100, middle - 300, plate - 1900, middle + 300)
cell.via3(plate - 2200, middle)
cell.via2(plate - 2800, middle)

# label the ports and write the cell
cell.port_labels(rails)
cell.write(sys.argv[1])
print(f"wrote {sys.argv[1]}, {len(cell.tracks)} nets on the channel")
