* 300 Ohm/sq body at 27 C less 0.3%, a 400 Ohm/sq head one square long
.subckt sky130_fd_pr__res_high_po r0 r1 b mult=1
+ w=1 l=1
.param weff = {w-0.05-max(0.4-w,0)}
+ leff = {l+0.25}
+ head_sheet = 400
rhead r0 rb head_model w = {weff+0.15} l = 1
rbody rb r1 body_model w = {weff} l = {leff}
cbody r1 b 1f
.model head_model r rsh = {head_sheet}
.model body_model r rsh = {sheet} tc1 = 1e-3 tnom = 30
.ends sky130_fd_pr__res_high_po

.subckt sky130_fd_pr__res_high_po_0p35 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_high_po l=l w=0.35 mult=mult
.ends sky130_fd_pr__res_high_po_0p35
