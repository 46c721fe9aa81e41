# IM3 of -43 dBc at ff_hot

The sign-off run (schematic, five corners) read -43.0 dBc at code 0 and -48.8 dBc at code 31 at ff_hot, against -56 dBc
and -64 dBc at tt. The output voltage itself carried the distortion (-55 dBc at code 31), so the
loop was not correcting M3. The NMOS cascodes of the folded branches had their gates on vcn,
which put the sink drains near 0.28 V at ff_hot, while gp sat at 0.34 V and swings 60 mV down at
full scale. The cascodes left saturation at every negative peak, and the first stage lost its
gain there.

tx_opamp now biases its cascodes from a local diode at four times their current density, which
puts the sink drains between 0.13 V and 0.18 V at the corners. The two sink references are
cascoded the same way, so their ratios hold. At ff_hot the bench (signoff sim, schematic) then reads -56.5 dBc at code 31
and -45.2 dBc at code 0.
