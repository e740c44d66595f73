namespace eval ::fingercap {
    # Preamplifier coupling capacitor, the comb drawn by layout/comb.tcl and
    # modelled by calc/pimodel.tcl. Lengths in um.
    variable design {N 32 W 0.14 S 0.14 L 15.0 G 0.14 bus 0.28 layer met2}
}
