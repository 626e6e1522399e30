"""Deck writers of the loop bench"""

import threading

from loop_decks import link_library


def test_runs_side_by_side_link_the_library_once_each(tmp_path):
    target = tmp_path / "library.so"
    target.write_text("logic")
    link = tmp_path / "bench" / "library.so"
    link.parent.mkdir()
    errors = []

    def make_links():
        try:
            for _ in range(200):
                link_library(link, target)
        except OSError as error:
            errors.append(error)

    threads = [threading.Thread(target=make_links) for _ in range(4)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert errors == []
    assert link.resolve() == target.resolve()
