import numpy as np


def cell_weights(unary_bits, binary_bits):
    """Units in each cell: the binary cells first (1, 2, ...), then the unary cells."""
    return [2 ** k for k in range(binary_bits)] + [2 ** binary_bits] * (2 ** unary_bits - 1)


def draw_units(arrays, units, sigma, seed):
    """Relative unit currents, one row per drawn array."""
    generator = np.random.default_rng(seed)
    return 1 + sigma * generator.standard_normal((arrays, units))


def transfer(units, unary_bits, binary_bits):
    """Output of every code, in nominal units, for each drawn array of unit currents."""
    weights = cell_weights(unary_bits, binary_bits)
    if units.shape[1] != sum(weights):
        raise ValueError(f"{units.shape[1]} units do not fill cells of {sum(weights)}")
    edges = np.cumsum([0] + weights)
    cells = np.stack([units[:, edges[k]:edges[k + 1]].sum(axis=1) for k in range(len(weights))], axis=1)

    # Code to cells: binary bits switch their own cells, the unary part a thermometer count
    codes = np.arange(2 ** (unary_bits + binary_bits))
    on = np.zeros((len(codes), len(weights)))
    for k in range(binary_bits):
        on[:, k] = (codes >> k) & 1
    count = codes >> binary_bits
    for k in range(2 ** unary_bits - 1):
        on[:, binary_bits + k] = count > k
    return cells @ on.T


def inl_through_zero(outputs):
    """Largest error against the ideal line through zero with the nominal LSB, in LSB."""
    codes = np.arange(outputs.shape[1])
    return np.abs(outputs - codes).max(axis=1)


def error_at_full_scale(outputs):
    """Error of the full-scale code against the ideal line through zero, in LSB."""
    return np.abs(outputs[:, -1] - (outputs.shape[1] - 1))


def endpoint_lsb(outputs):
    """LSB of the line through the first and last codes; a transfer that does not rise is an error."""
    lsb = (outputs[:, -1] - outputs[:, 0]) / (outputs.shape[1] - 1)
    if not np.all(lsb > 0):
        raise ValueError("a transfer does not rise from the first code to the last")
    return lsb


def inl_endpoint(outputs):
    """Largest error against the line through the first and last codes, in LSB of that line."""
    lsb = endpoint_lsb(outputs)
    line = outputs[:, :1] + lsb[:, None] * np.arange(outputs.shape[1])
    return (np.abs(outputs - line) / lsb[:, None]).max(axis=1)


def dnl(outputs):
    """Largest step error against the endpoint LSB, in LSB."""
    lsb = endpoint_lsb(outputs)
    return (np.abs(np.diff(outputs, axis=1) / lsb[:, None] - 1)).max(axis=1)


def yield_of(errors, limit):
    """Share of arrays whose error is within the limit."""
    errors = np.asarray(errors)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("no finite errors to judge")
    return float(np.mean(errors <= limit))
