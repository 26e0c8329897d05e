* puf_pair matched pull-down pair

.subckt puf_pair Q QB VSS
* cross-coupled pull-downs
XNQ Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XNQB QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* end dummies, gate and outer diffusion on VSS
XDQ Q VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDQB QB VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends puf_pair
