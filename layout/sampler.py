# Sampler layout

import sys

from drawing import PITCH, Cell, Row

# keep the hold node (vplate, and vn that joins it in hold) off the channel, on metal4 over a vssa sheet
cell = Cell("sampler", "spice/sampler.spice", local=["vn", "vplate"])

# place the rows, the switches on the hold node at the end next to C_h, S2 mirrored by its dummy
# One contact on each vn, vplate and vout column cuts their fringe across the switch gates to a third.
nmos = Row(cell, ["Xset_nt", "Xset_nr", "Xset_na", "Xq_nt", "Xq_nb", "Xqb_nq", "Xqb_ns", "Xho_n",
                  "Xen_nq", "Xen_ns", "Xg3n_nq", "Xg3n_n1", "Xg3p_n", "Xg1n_n", "Xg1p_n", "Xgd_n", "Xg2_n",
                  "Xga_n", "Xs1_n", "Xs3_n", ("Xsa", "Xsb", "Xs2_dmy", "Xs2")], rail="vssa",
           contacts={"vn": 1, "vplate": 1, "vout": 1})
pmos = Row(cell, ["Xset_pt", "Xset_pr", "Xset_pa", "Xq_pt", "Xq_pb", "Xqb_ps", "Xqb_pq", "Xho_p",
                  "Xen_pq", "Xen_ps", "Xg3n_pq", "Xg3n_p1", "Xg3p_p", "Xg1n_p", "Xg1p_p", "Xgd_p", "Xg2_p",
                  "Xga_p", "Xs1_p", "Xs3_p"], rail="vdda", fingers={"Xs1_p": 2}, shift=PITCH // 2)

# reach the bottom plate of C_h from the vtop track
plate = max(nmos.right, pmos.right) + 3000
cell.pin("vtop", plate - 600)

# draw the rows and the channel between them
# The channel starts 3 um above the NMOS row, so that its tracks stay clear of the hold node pads.
rails = cell.rows(nmos, pmos, 3000)

# draw C_h level with the plate pads, bottom plate (met3) on vtop and top plate (capm, met4) on vplate
width, length = cell.size("Xhold")
plates = [(x, (low + high) // 2) for x, low, high in cell.pads["vplate"]]
inputs = [(x, (low + high) // 2) for x, low, high in cell.pads["vn"]]
strap = plates[0][1]
bottom, upper = cell.mim(plate, strap, width, length)
vtop = cell.tracks["vtop"]
cell.box("met3", plate - 1000, upper, plate - 200, vtop + 200)
cell.via2(plate - 600, vtop)

# lift the plate pads to a metal4 strap that runs to the top plate, and the vn pads to metal4 pads
for x, y in plates + inputs:
    cell.stack(x, y)
cell.box("met4", plates[0][0] - 250, min(y for _, y in plates) - 300, plate + 300, max(y for _, y in plates) + 300)

# shield the strap and pads from below with vssa, tied to the NMOS rail
# A wide met3 sheet needs 0.4 um to other met3, and 1.4 um to the capm edge of C_h.
_, rail_y = rails["vssa"]
pads = plates + inputs
holes = [(x - 250, y - 250, x + 250, y + 250) for x, y in pads]
left = min(x for x, _ in pads) - 1200
cell.shield("met3", left, rail_y - 250, plate - 1400, strap + 1000, holes, gap=400)
for x in range(left + 600, nmos.right + 200, 1400):
    cell.via1(x, rail_y)
    cell.via2(x, rail_y)

# label the ports and write the cell
cell.port_labels(rails, {"vn": ("met4", *inputs[0])})
cell.write(sys.argv[1])
print(f"wrote {sys.argv[1]}, {len(cell.tracks)} nets on the channel")
