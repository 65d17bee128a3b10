* cards that the hand value must refuse, one a section
.lib open
.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
rhead r0 rb head_model w = {w} l = 1
rbody ra r1 body_model w = {w} l = {l}
.model head_model r rsh = 400
.model body_model r rsh = 300
.ends sky130_fd_pr__res_high_po
.endl open

.lib narrowed
.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
rbody r0 r1 body_model w = {w} l = {l}
.model body_model r rsh = 300 narrow = 0.02
.ends sky130_fd_pr__res_high_po
.endl narrowed

.lib circular
.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
.param weff = {leff-0.1}
+ leff = {weff+0.1}
rbody r0 r1 body_model w = {weff} l = {leff}
.model body_model r rsh = 300
.ends sky130_fd_pr__res_high_po
.endl circular

.lib empty
.param sheet = 300
.endl empty
