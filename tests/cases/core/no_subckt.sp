* A file with devices but no subcircuit
xmn1  out in vss vss  sg13_lv_nmos  w=0.30u l=0.13u
