"""Diffusion areas and perimeters for a multi-finger MOS, and the res_high_po model's ohms."""

INNER = 0.58  # shared diffusion between two gates, with contact
EDGE = 0.29   # outer diffusion


def junctions(width, fingers):
    """Return ad, as, pd, ps in um^2 and um for one device of total width and finger count."""
    finger = width / fingers
    inner = finger * INNER
    edge = finger * EDGE
    inner_perimeter = 2 * (finger + INNER)
    edge_perimeter = 2 * (finger + EDGE)
    if fingers % 2 == 0:
        drains = fingers // 2
        sources_inner = fingers // 2 - 1
        ad = drains * inner
        pd = drains * inner_perimeter
        as_ = sources_inner * inner + 2 * edge
        ps = sources_inner * inner_perimeter + 2 * edge_perimeter
    else:
        shared = (fingers - 1) // 2
        ad = shared * inner + edge
        pd = shared * inner_perimeter + edge_perimeter
        as_, ps = ad, pd
    return ad, as_, pd, ps


def mos(name, drain, gate, source, body, model, width, length, fingers=1):
    ad, as_, pd, ps = junctions(width, fingers)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model}_01v8 w={width:g} l={length:g} "
            f"nf={fingers} ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}")


# res_high_po at tt, from the kit's model: head 345.8 ohm.um, body sheet fitted to an op run
HEAD = 345.8
SHEET = 324.5


def ohms(width, length):
    return HEAD / (width + 0.1558) + SHEET * (length + 0.247) / width


def length_for(ohm, width):
    return (ohm - HEAD / (width + 0.1558)) * width / SHEET - 0.247
