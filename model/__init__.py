"""thulc8's loop model: the loop's equations with every parameter measured by the block benches.

    model.figures(figs)                          all the model's figures (model/run.py)
    model.params.from_figures(figs)              the parameters (model/params.py)
    model.loop.step_response(p, t_s, step_s)     phase error at the detector after a phase step
"""


def figures(figs, fits=None, temp_c=None):
    """All the model's figures from the figures of this run (model/run.py's figures)."""
    from .run import figures as make
    return make(figs, fits=fits, temp_c=temp_c)
