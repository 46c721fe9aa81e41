# CMFB steering gain raised too far

To cut the common-mode error at +200 mV input (42 mV at tt in the wake bench, schematic), we tried an offset current into the
cmc diode, so that 10 uA of diode current set the 0.14 mA top sources and the steering gain rose
from 3.5 to 14. The common-mode loop then rang: the wake bench never settled within 0.5 dB and
the output common mode ended 64 mV low. We went back to the 40 uA diode. The common-mode error
and the margin of this loop stand open in signoff/pending.
