from palisade import closed_loop


def test_bench_decks_are_written_out_whole():
    for deck in ("benches/function.sp", "benches/current.sp"):
        body = closed_loop.deck_body(deck, residual=1e-3)
        assert "$ROOT" not in body
        assert ".subckt palisade " in body
        assert "d_cosim simulation=" in body
        assert body.rstrip().endswith(".param residual=0.001\n.end".rstrip())


def test_deck_title_is_dropped():
    body = closed_loop.deck_body("benches/function.sp")
    assert not body.startswith("* palisade function")
