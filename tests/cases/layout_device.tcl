load layout_device -silent
box 0um 0um 0um 0um
magic::gencell sg13g2::sg13_lv_nmos device w 8 l 0.5 nf 4 guard 1
writeall force layout_device {*}[cellname list children layout_device]
