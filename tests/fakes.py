from udalshift import spice


def capture_run(monkeypatch, values, failed=()):
    """spice.run answering every deck with the figures given and keeping the decks; the answer is
    read as the real one is, so an expected name that is neither a value nor a failed measurement
    fails."""
    decks = []

    def run(deck, files, osdi, may_fail=(), expect=()):
        decks.append(deck)
        result = {"values": dict(values), "failed": list(failed)}
        spice.accept(result, may_fail, expect)
        return result
    monkeypatch.setattr(spice, "run", run)
    return decks


def none_left_out(cfg: dict) -> dict:
    """cfg with no LVF table in [characterise.sigma] left_out, for tests whose library or stubbed
    make lib carries every LVF table."""
    return {**cfg, "characterise": {**cfg["characterise"],
                                    "sigma": {**cfg["characterise"]["sigma"], "left_out": []}}}
