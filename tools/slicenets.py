"""Probe names of nets inside the drawn slice, as the macro benches see them."""


def slice_net(bit, *path):
    """A net of slice `bit` under the core. The slice is simulated as its flat extracted
    netlist, where the schematic's x1/x2/n is the single net x1_x2_n."""
    return f"v(xcore.xslice{bit}.{'_'.join(path)})"
