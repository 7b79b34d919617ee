"""Jonvel: Python side of the 26.5-29.5 GHz low-noise amplifier.

Bench measurement (signoff `post` scripts):
    rawio   strict readers for ngspice `wrs2p` Touchstone and `wrdata` files
    sparam  band and stability figures from a 2-port network
    noise   noise figure from an ngspice `.noise` run
    ip3     input third-order intercept from a cubic or from tone levels
    worst   worst-corner pick over a corner table
    post    `python3 -m jonvel.post sp|noise`
"""
