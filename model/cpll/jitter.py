import json

import numpy as np

from . import corners, noise, noise_measure

SOURCES = ("ring stage PMOS", "ring stage NMOS", "ring tail device", "ring summing node", "integral pump and units",
           "proportional pump and units", "reference buffer")
FIGURES = {"ring stage PMOS": "jitter_ring_pmos_ps", "ring stage NMOS": "jitter_ring_nmos_ps",
           "ring tail device": "jitter_ring_tail_ps",
           "ring summing node": "jitter_ring_summing_ps", "integral pump and units": "jitter_pump_i_ps",
           "proportional pump and units": "jitter_pump_p_ps", "reference buffer": "jitter_reference_ps"}


def measure(band, knobs, fout):
    """The ring's kicks and bias-point noise at the lock point, the pumps' noise there and the reference
    buffer's, with their CPU seconds. knobs holds vci, vnp and trim."""
    cpu = {}
    isf, reference, cpu["ring transients"] = noise_measure.ring_kicks(band, knobs["vci"], fout)
    pumps, cpu["pump .noise"] = noise_measure.pump_noise(knobs)
    phases, points = noise_measure.bias_points(reference)
    bias, cpu["ring .noise"] = noise_measure.ring_noise(band, knobs["vci"], points)
    spectrum, slope, cpu["reference buffer"] = noise_measure.buffer_noise()
    print("model, jitter estimate's simulations, CPU s: "
          + ", ".join(f"{name} {used:.1f}" for name, used in cpu.items()))
    ring = dict(isf={"stage": isf[noise_measure.STAGE_NODE], "tail": isf[noise_measure.TAIL_NODE]},
                bias_phases=phases, bias=bias)
    return dict(ring=ring, pumps=pumps, buffer=dict(spectrum=spectrum, slope=slope)), sum(cpu.values())


def report(loop, measured, width, deterministic, record=None):
    """Print the budget by source and jitter_ps, the root-sum-square of the random sources and the
    deterministic part; write the output spectra to record (a path) where given."""
    f, spectra, details = noise.budget(loop, measured["ring"], measured["pumps"], measured["buffer"], width,
                                       noise_measure.FIT_HIGH)
    figures = {name: noise.rms(f, spectra[name]) for name in SOURCES}
    for key, (phases, h) in measured["ring"]["isf"].items():
        print(f"model, ring impulse sensitivity of the {'stage node ph0' if key == 'stage' else 'tail rail'} from "
              f"{len(phases)} kicks of {noise_measure.KICK_CHARGE * 1e15:.3f} fC: rms "
              f"{noise.rms_of_cycle(phases, h) * 1e-3:.4f} ps/fC, mean {np.mean(noise.on_cycle(phases, h)) * 1e-3:.4f} ps/fC")
    for name, found in details.items():
        if isinstance(found, dict):
            print(f"model, {name}: effective ISF rms {found['isf_rms'] * 1e-3:.4f} ps/fC, mean "
                  f"{found['isf_mean'] * 1e-3:.4f} ps/fC, white {found['white']:.4e} /Hz, flicker {found['flicker']:.4e}")
    print(f"model, pumps conduct for {details['duty']:.4f} of the reference cycle (W {width * 1e12:.1f} ps); "
          f"reference buffer {details['reference_sigma'] * 1e15:.1f} fs rms an edge "
          f"(slope {measured['buffer']['slope'] * 1e-9:.1f} V/ns)")
    print(f"model figures, estimate from .noise and impulse sensitivity (schematic, nominal devices), output TIE "
          f"{noise.LOW / 1e3:g} kHz to {noise.HIGH / 1e6:g} MHz at N.f {loop.ratio:.4g}:")
    for name in SOURCES:
        print(f"  {name:30s} {figures[name] * 1e12:7.3f} ps rms")
    random = noise.root_sum_square(figures.values())
    total = noise.root_sum_square([random, deterministic])
    print(f"  {'random, root-sum-square':30s} {random * 1e12:7.3f} ps rms")
    print(f"  {'deterministic (edge by edge)':30s} {deterministic * 1e12:7.3f} ps rms")
    for name in SOURCES:
        print(f"{FIGURES[name]} = {figures[name] * 1e12:.4f}")
    print(f"jitter_random_ps = {random * 1e12:.4f}")
    print("model figure, estimate: root-sum-square of the random sources and the deterministic part")
    print(f"jitter_ps = {total * 1e12:.3f}")
    if record is not None:
        total_spectrum = np.sum([spectra[name] for name in SOURCES], axis=0)
        body = dict(corner=corners.current().name, fout=loop.fout, f=f.tolist(),
                    sources={name: noise.tie_to_dbc(spectra[name], loop.fout).tolist() for name in SOURCES},
                    total=noise.tie_to_dbc(total_spectrum, loop.fout).tolist(),
                    figures_ps={name: figures[name] * 1e12 for name in SOURCES}, random_ps=random * 1e12,
                    deterministic_ps=deterministic * 1e12, jitter_ps=total * 1e12)
        record.parent.mkdir(parents=True, exist_ok=True)
        record.write_text(json.dumps(body))
    return total, figures
