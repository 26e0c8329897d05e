* puf_pair with the Q pull-down as two parallel 0.25 um devices

.subckt puf_pair Q QB VSS
* cross-coupled pull-downs
XNQ Q QB VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=2
XNQB QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* end dummies, gate and outer diffusion on VSS
XDQ Q VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDQB QB VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends puf_pair
* puf_bitcell NOR-latch PUF bit cell

.subckt puf_bitcell Q QB R WL BL BLB VDD VSS
* latch pull-downs
XPAIR Q QB VSS puf_pair
* reset pull-downs
XRQ Q R VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XRQB QB R VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* access devices
XAQ BL WL Q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XAQB BLB WL QB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* pull-up stacks, reset device next to the storage node
XPXQ q_stack QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPRQ Q R q_stack VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPXQB qb_stack Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPRQB QB R qb_stack VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends puf_bitcell
