# Hand sizing, diode-switch comparator

# Design point
point vrect 1.8
point trip 25m
point hyst 30m

# Enabled supply current at tt, 27 C, from the supply bench of the signoff
# run at commit 8083218. The stage command takes the bias power from it.
point iq 2.12u

# Enable inverter
device ENP w 1u l 0.45u ng 1
device ENN w 0.5u l 0.45u ng 1

# CTAT reference
device MR w 4u l 8u ng 1
device MQ w 2u l 8u ng 1
device MPN w 2u l 8u ng 1
device MNB w 2u l 8u ng 1
device RCTAT w 0.5u l 60u n 59
device QCTAT a 2p p 6u
device MIN1 w 4u l 2u ng 1
device MIN2 w 4u l 2u ng 1
device MM1 w 1u l 4u ng 1
device MM2 w 1u l 4u ng 1
device MTAIL w 1u l 8u ng 1
device CC w 15u l 15u
device RC w 0.5u l 50u n 4

# Start-up
device MSU1 w 0.45u l 9.5u ng 1
device MSU2 w 4u l 8u ng 1
device MSU3 w 1u l 0.45u ng 1
device MSU4 w 1u l 0.45u ng 1

# Disable switches
device MDPG w 0.5u l 0.45u ng 1
device MDNB w 0.5u l 0.45u ng 1
device MDG w 0.5u l 0.45u ng 1
device MDC w 0.5u l 0.45u ng 1

# Comparator core
device MP1 w 16u l 2u ng 4
device MP2 w 16u l 2u ng 4
device MB w 3u l 8u ng 1
device MPB w 3u l 8u ng 1
device MN2 w 4u l 8u ng 2
device MN1 w 8u l 8u ng 4
device MHY w 1.8u l 8u ng 1
device MH w 0.5u l 0.45u ng 1

# Gate driver, for M_P of the stage design point (830 um, Q_G 2.58 pC at 1.8 V)
device I1P w 1u l 0.45u ng 1
device I1N w 0.5u l 0.45u ng 1
device I2P w 6u l 0.45u ng 1
device I2N w 3u l 0.45u ng 1
device I3P w 40u l 0.45u ng 4
device I3N w 20u l 0.45u ng 2
