"""DELIBERATE TEST BUG: damaged copies of the channel's netlist, for tests that must see its rows fail.

replica_without_dummies() gives the replica stage its own copy of the TDI stage (tdi_az_rep) with the
dummy switches left out, so the replica no longer makes the signal stage's switch charge and the
subtraction leaves it in the output: the offset row must fail. half_width_cell1() puts cell 1 of the
stage (tdi_az: the signal's and the replica's) on a copy of the unit cell with MP3, the mirror's output
copy, at half width: the TDI gain-error row must fail. Both take the netlist's text and return a new one."""
import re

from vamatch import VamatchError

from vamatch.sizing.channel_offset import renamed, subckt

from faults.netlist import scaled, without

# every dummy switch of the stage: S1's and S2a's of each cell, the island's and the offset storage's
REPLICA_DUMMIES = ("MD1_1", "MD1_2", "MD1_3", "MD1_4", "MD2A_1", "MD2A_2", "MD2A_3", "MD2A_4", "MISD", "MAZD")


def replica_without_dummies(net, devices=REPLICA_DUMMIES):
    stage = subckt(net, "tdi_az")
    end = net.index(stage) + len(stage)
    rep = renamed(without(stage, devices), "tdi_az", "tdi_az_rep")
    net = net[:end] + "\n\n* DELIBERATE TEST BUG: the replica's stage without its dummies\n" + rep + net[end:]
    net, n = re.subn(r"^(XR .*) tdi_az$", r"\1 tdi_az_rep", net, flags=re.M)
    if n != 1:
        raise VamatchError(f"faults: {n} replica calls `XR ... tdi_az` (want 1)")
    return net


def half_width_cell1(net, device="MP3", factor=0.5):
    bad = renamed(scaled(subckt(net, "cmi_cell"), device, factor), "cmi_cell", "cmi_cell_fault")
    stage = subckt(net, "tdi_az")
    start = net.index(stage)
    body, n = re.subn(r"^(X1 .*) cmi_cell$", r"\1 cmi_cell_fault", stage, flags=re.M)
    if n != 1:
        raise VamatchError(f"faults: {n} calls `X1 ... cmi_cell` in tdi_az (want 1)")
    return (net[:start] + body + net[start + len(stage):]
            + f"\n* DELIBERATE TEST BUG: the unit cell with {device} at {factor} x its width\n" + bad + "\n")
