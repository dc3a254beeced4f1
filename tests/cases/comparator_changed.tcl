# Comparator sizing with every width distinct, for the netlist tests

# Design point
point vrect 1.8
point trip 25m
point hyst 30m
point switch_w 815u
point switch_l 0.45u

# Enable inverter
device ENP w 1.05u l 0.45u ng 1
device ENN w 1.1u l 0.45u ng 1

# CTAT reference
device MR w 1.15u l 8u ng 1
device MQ w 1.2u l 8u ng 1
device MPN w 1.25u l 8u ng 1
device MNB w 1.3u l 8u ng 1
device RCTAT w 1.35u l 20u n 3
device QCTAT a 4p p 8u
device MIN1 w 1.45u l 2u ng 1
device MIN2 w 1.5u l 2u ng 1
device MM1 w 1.55u l 4u ng 1
device MM2 w 1.6u l 4u ng 1
device MTAIL w 1.65u l 8u ng 1
device CC w 1.7u l 15u
device RC w 1.75u l 50u n 2

# Start-up
device MSU1 w 1.8u l 40u ng 1
device MSU2 w 1.85u l 8u ng 1
device MSU3 w 1.9u l 0.45u ng 1
device MSU4 w 1.95u l 0.45u ng 1

# Disable switches
device MDPG w 2u l 0.45u ng 1
device MDNB w 2.05u l 0.45u ng 1
device MDG w 2.1u l 0.45u ng 1
device MDC w 2.15u l 0.45u ng 1

# Comparator core
device MP1 w 2.2u l 2u ng 6
device MP2 w 2.25u l 2u ng 4
device MB w 2.3u l 8u ng 1
device MPB w 2.35u l 8u ng 1
device MN2 w 2.4u l 8u ng 2
device MN1 w 2.45u l 7u ng 4
device MHY w 2.5u l 8u ng 1
device MH w 2.55u l 0.45u ng 1
device CK w 3.3u l 7.15u

# Gate driver
device I1P w 2.6u l 0.45u ng 1
device I1N w 2.65u l 0.45u ng 1
device I2P w 2.7u l 0.45u ng 1
device I2N w 2.75u l 0.45u ng 1
device I3P w 2.8u l 0.45u ng 4
device I3N w 2.85u l 0.45u ng 2
