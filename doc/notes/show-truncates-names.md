# ngspice cuts device names in show

`show all` prints devices in columns 21 characters wide, so every transistor under the macro instance came out as `n.xdut.xm1.nsg13_lv_n` and the operating-point measurement could not select the macro's devices. `set altshow` before `show all` prints one block per device with the full name, and `measure.opmargin` refuses the column layout.
