# Generated: the sizing database that `make` writes to build/dac_buffer/sizes.toml,
# copied unchanged below, with every tile of the buffer
# Sizing database of dac_buffer, written by `kudzu-sizer size`
finger_width_um = 6

[[device]]
name    = "mpb2"
role    = "reference"
model   = "pfet_g5v0d10v5"
w_um    = 6
l_um    = 2
fingers = 1
nets    = ["nbp", "nbp", "VDD", "VDD"]

[[device]]
name    = "mpb1"
role    = "reference"
model   = "pfet_g5v0d10v5"
w_um    = 6
l_um    = 2
fingers = 1
nets    = ["nb1", "nbp", "VDD", "VDD"]

[[device]]
name    = "mb1"
role    = "reference"
model   = "nfet_g5v0d10v5"
w_um    = 12
l_um    = 2
fingers = 2
nets    = ["nb1", "nr", "VSS", "VSS"]

[[device]]
name    = "mb2"
role    = "reference"
model   = "nfet_g5v0d10v5"
w_um    = 12
l_um    = 2
fingers = 2
nets    = ["nbp", "nb1", "nr", "VSS"]

[[device]]
name    = "ms3"
role    = "startup"
model   = "nfet_g5v0d10v5"
w_um    = 24
l_um    = 2
fingers = 4
nets    = ["ns", "nb1", "VSS", "VSS"]

[[device]]
name    = "ms1"
role    = "startup"
model   = "nfet_g5v0d10v5"
w_um    = 6
l_um    = 2
fingers = 1
nets    = ["nbp", "ns", "VSS", "VSS"]

[[device]]
name    = "mpn"
role    = "bias"
model   = "pfet_g5v0d10v5"
w_um    = 6
l_um    = 2
fingers = 1
nets    = ["nbn", "nbp", "VDD", "VDD"]

[[device]]
name    = "mnr"
role    = "bias"
model   = "nfet_g5v0d10v5"
w_um    = 6
l_um    = 2
fingers = 1
nets    = ["nbn", "nbn", "VSS", "VSS"]

[[device]]
name    = "mpcn"
role    = "bias"
model   = "pfet_g5v0d10v5"
w_um    = 6
l_um    = 2
fingers = 1
nets    = ["vcn", "nbp", "VDD", "VDD"]

[[device]]
name    = "mncb"
role    = "cascode_bias"
model   = "nfet_g5v0d10v5"
w_um    = 6
l_um    = 0.8
fingers = 1
nets    = ["vcn", "vcn", "ncr", "VSS"]

[[device]]
name    = "mncp"
role    = "bias"
model   = "nfet_g5v0d10v5"
w_um    = 6
l_um    = 2
fingers = 1
nets    = ["vcp", "nbn", "VSS", "VSS"]

[[device]]
name    = "mpcb"
role    = "cascode_bias"
model   = "pfet_g5v0d10v5"
w_um    = 6
l_um    = 0.8
fingers = 1
nets    = ["vcp", "vcp", "pcr", "VDD"]

[[device]]
name    = "mnsp"
role    = "stack_source"
model   = "nfet_g5v0d10v5"
w_um    = 54
l_um    = 2
fingers = 9
nets    = ["vabp", "nbn", "VSS", "VSS"]

[[device]]
name    = "msp1"
role    = "stack"
model   = "pfet_g5v0d10v5"
w_um    = 168
l_um    = 1
fingers = 28
nets    = ["sp1", "sp1", "VDD", "VDD"]

[[device]]
name    = "msp2"
role    = "stack"
model   = "pfet_g5v0d10v5"
w_um    = 168
l_um    = 1
fingers = 28
nets    = ["vabp", "vabp", "sp1", "VDD"]

[[device]]
name    = "mpsn"
role    = "stack_source"
model   = "pfet_g5v0d10v5"
w_um    = 54
l_um    = 2
fingers = 9
nets    = ["vabn", "nbp", "VDD", "VDD"]

[[device]]
name    = "msn1"
role    = "stack"
model   = "nfet_g5v0d10v5"
w_um    = 96
l_um    = 1
fingers = 16
nets    = ["sn1", "sn1", "VSS", "VSS"]

[[device]]
name    = "msn2"
role    = "stack"
model   = "nfet_g5v0d10v5"
w_um    = 96
l_um    = 1
fingers = 16
nets    = ["vabn", "vabn", "sn1", "VSS"]

[[device]]
name    = "mpt"
role    = "tail"
model   = "pfet_g5v0d10v5"
w_um    = 48
l_um    = 2
fingers = 8
nets    = ["ptail", "nbp", "VDD", "VDD"]

[[device]]
name    = "mpip"
role    = "input_p"
model   = "pfet_g5v0d10v5"
w_um    = 144
l_um    = 2
fingers = 24
nets    = ["fn2", "INP", "ptail", "VDD"]

[[device]]
name    = "mpin"
role    = "input_p"
model   = "pfet_g5v0d10v5"
w_um    = 144
l_um    = 2
fingers = 24
nets    = ["fn1", "INN", "ptail", "VDD"]

[[device]]
name    = "msw"
role    = "switch"
model   = "pfet_g5v0d10v5"
w_um    = 48
l_um    = 2
fingers = 8
nets    = ["nsw", "vref", "ptail", "VDD"]

[[device]]
name    = "mn6"
role    = "switch_mirror"
model   = "nfet_g5v0d10v5"
w_um    = 24
l_um    = 2
fingers = 4
nets    = ["nsw", "nsw", "VSS", "VSS"]

[[device]]
name    = "mn7"
role    = "switch_mirror"
model   = "nfet_g5v0d10v5"
w_um    = 24
l_um    = 2
fingers = 4
nets    = ["ntail", "nsw", "VSS", "VSS"]

[[device]]
name    = "mnip"
role    = "input_n"
model   = "nfet_g5v0d10v5"
w_um    = 72
l_um    = 2
fingers = 12
nets    = ["fp2", "INP", "ntail", "VSS"]

[[device]]
name    = "mnin"
role    = "input_n"
model   = "nfet_g5v0d10v5"
w_um    = 72
l_um    = 2
fingers = 12
nets    = ["fp1", "INN", "ntail", "VSS"]

[[device]]
name    = "mn8"
role    = "injection"
model   = "nfet_g5v0d10v5"
w_um    = 6
l_um    = 2
fingers = 1
nets    = ["ninj", "nsw", "VSS", "VSS"]

[[device]]
name    = "mpd"
role    = "injection"
model   = "pfet_g5v0d10v5"
w_um    = 12
l_um    = 2
fingers = 2
nets    = ["ninj", "ninj", "VDD", "VDD"]

[[device]]
name    = "mpi1"
role    = "injection"
model   = "pfet_g5v0d10v5"
w_um    = 24
l_um    = 2
fingers = 4
nets    = ["fp1", "ninj", "VDD", "VDD"]

[[device]]
name    = "mpi2"
role    = "injection"
model   = "pfet_g5v0d10v5"
w_um    = 24
l_um    = 2
fingers = 4
nets    = ["fp2", "ninj", "VDD", "VDD"]

[[device]]
name    = "mp1"
role    = "source_top"
model   = "pfet_g5v0d10v5"
w_um    = 48
l_um    = 2
fingers = 8
nets    = ["fp1", "nbp", "VDD", "VDD"]

[[device]]
name    = "mp2"
role    = "source_top"
model   = "pfet_g5v0d10v5"
w_um    = 48
l_um    = 2
fingers = 8
nets    = ["fp2", "nbp", "VDD", "VDD"]

[[device]]
name    = "mpc1"
role    = "cascode_p"
model   = "pfet_g5v0d10v5"
w_um    = 24
l_um    = 0.8
fingers = 4
nets    = ["la", "vcp", "fp1", "VDD"]

[[device]]
name    = "mpc2"
role    = "cascode_p"
model   = "pfet_g5v0d10v5"
w_um    = 24
l_um    = 0.8
fingers = 4
nets    = ["na", "vcp", "fp2", "VDD"]

[[device]]
name    = "mnc1"
role    = "cascode_n"
model   = "nfet_g5v0d10v5"
w_um    = 12
l_um    = 0.8
fingers = 2
nets    = ["lb", "vcn", "fn1", "VSS"]

[[device]]
name    = "mnc2"
role    = "cascode_n"
model   = "nfet_g5v0d10v5"
w_um    = 12
l_um    = 0.8
fingers = 2
nets    = ["nb", "vcn", "fn2", "VSS"]

[[device]]
name    = "mn1"
role    = "mirror_bottom"
model   = "nfet_g5v0d10v5"
w_um    = 36
l_um    = 2
fingers = 6
nets    = ["fn1", "lb", "VSS", "VSS"]

[[device]]
name    = "mn2"
role    = "mirror_bottom"
model   = "nfet_g5v0d10v5"
w_um    = 36
l_um    = 2
fingers = 6
nets    = ["fn2", "lb", "VSS", "VSS"]

[[device]]
name    = "mfp"
role    = "floating"
model   = "pfet_g5v0d10v5"
w_um    = 42
l_um    = 1
fingers = 7
nets    = ["lb", "vabp", "la", "VDD"]

[[device]]
name    = "mfn"
role    = "floating"
model   = "nfet_g5v0d10v5"
w_um    = 24
l_um    = 1
fingers = 4
nets    = ["la", "vabn", "lb", "VSS"]

[[device]]
name    = "mab1"
role    = "class_ab"
model   = "pfet_g5v0d10v5"
w_um    = 168
l_um    = 1
fingers = 28
nets    = ["nb", "vabp", "na", "VDD"]

[[device]]
name    = "mab2"
role    = "class_ab"
model   = "nfet_g5v0d10v5"
w_um    = 96
l_um    = 1
fingers = 16
nets    = ["na", "vabn", "nb", "VSS"]

[[device]]
name    = "mop"
role    = "output_p"
model   = "pfet_g5v0d10v5"
w_um    = 396
l_um    = 1
fingers = 66
nets    = ["OUT", "na", "VDD", "VDD"]

[[device]]
name    = "mon"
role    = "output_n"
model   = "nfet_g5v0d10v5"
w_um    = 108
l_um    = 1
fingers = 18
nets    = ["OUT", "nb", "VSS", "VSS"]

[[resistor]]
name      = "rb"
role      = "reference"
model     = "res_xhigh_po"
nets      = ["nr", "VSS"]
w_um      = 0.69
unit_l_um = 13.345
units     = 13
value     = 547237.5
wanted    = 546670.3

[[resistor]]
name      = "rsu"
role      = "startup"
model     = "res_xhigh_po"
nets      = ["VDD", "ns"]
w_um      = 0.69
unit_l_um = 13.345
units     = 71
value     = 2988758.5
wanted    = 3000000.0

[[resistor]]
name      = "rcn"
role      = "cascode_bias"
model     = "res_xhigh_po"
nets      = ["ncr", "VSS"]
w_um      = 0.69
unit_l_um = 13.345
units     = 7
value     = 294666.3
wanted    = 297227.9

[[resistor]]
name      = "rcp"
role      = "cascode_bias"
model     = "res_xhigh_po"
nets      = ["VDD", "pcr"]
w_um      = 0.69
unit_l_um = 13.345
units     = 8
value     = 336761.5
wanted    = 333503.3

[[resistor]]
name      = "rv1"
role      = "switch_reference"
model     = "res_xhigh_po"
nets      = ["VDD", "vref"]
w_um      = 0.69
unit_l_um = 13.345
units     = 45
value     = 1894283.5
wanted    = 1908000.0

[[resistor]]
name      = "rv2"
role      = "switch_reference"
model     = "res_xhigh_po"
nets      = ["vref", "VSS"]
w_um      = 0.69
unit_l_um = 13.345
units     = 40
value     = 1683807.6
wanted    = 1692000.0

[[capacitor]]
name  = "ccp"
role  = "miller_p"
model = "cap_mim_m3_1"
nets  = ["fp2", "OUT"]
w_um  = 13.66
l_um  = 13.66
value = 3.7319e-13

[[capacitor]]
name  = "ccn"
role  = "miller_n"
model = "cap_mim_m3_1"
nets  = ["fn2", "OUT"]
w_um  = 34.74
l_um  = 34.74
value = 2.4137e-12

[[tile]]
name    = "nmos_pair"
kind    = "pair"
devices = ["mnip", "mnin"]

[[tile]]
name    = "pmos_pair"
kind    = "pair"
devices = ["mpip", "mpin"]

[[tile]]
name    = "pmos_sources"
kind    = "ratio"
devices = ["mp1", "mp2", "mpi1", "mpi2", "mpd"]

[[tile]]
name    = "nmos_sources"
kind    = "ratio"
devices = ["mn1", "mn2"]

[[tile]]
name    = "pmos_cascodes"
kind    = "ratio"
devices = ["mpc1", "mpc2", "mpcb"]

[[tile]]
name    = "nmos_cascodes"
kind    = "ratio"
devices = ["mnc1", "mnc2", "mncb"]

[[tile]]
name    = "output_pmos"
kind    = "ratio"
devices = ["mop", "msp1", "msp2", "mab1", "mfp"]

[[tile]]
name    = "output_nmos"
kind    = "ratio"
devices = ["mon", "msn1", "msn2", "mab2", "mfn"]

[[tile]]
name    = "resistors"
kind    = "resistors"
devices = ["rb", "rcn", "rcp", "rsu", "rv1", "rv2"]

[[tile]]
name    = "miller"
kind    = "miller"
devices = ["ccp", "ccn"]

[[tile]]
name    = "bias"
kind    = "bias"
devices = ["mpb2", "mnr", "mpb1", "mpn", "mpcn", "mpsn", "mpt", "msw", "mncp", "mnsp", "mn6", "mn7", "mn8", "mb1", "mb2", "ms3", "ms1"]

