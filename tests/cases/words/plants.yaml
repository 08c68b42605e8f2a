# One phrase appended to one file of each kind that is read, in a copy of the whole
# checkout: the finding is the only one, on the last line.
- {file: README.md, append: "\nThe tracks we tied to the sources.\n", words: we, kind: first person}
- {file: UNMET.md, append: "\nmeasured by hand, not held by any check\n", words: by hand, kind: work of a person}
- {file: docs/template.md, append: "\nWe chose ports over tying the tracks.\n", words: We, kind: first person}
- {file: reports/gates.md, append: "\nHand-written beside the tests.\n", words: Hand-written, kind: work of a person}
- {file: tests/fixtures/c-lvs-tol/README.md, append: "\nsomeone ran it twice\n", words: someone, kind: work of a person}
- {file: ucharge/kit.py, append: "\n# our kit\n", words: our, kind: first person}
- {file: ucharge/kit.py, append: "\ndef _f():\n    \"\"\"Widths tuned\n    manually.\"\"\"\n", words: manually, kind: work of a person}
- {file: ucharge/kit.py, append: "\ndef _g(x):\n    raise SystemExit(f\"{x}: the deck I ran\")\n", words: I, kind: first person}
- {file: tests/test_01_spec.py, append: "\n# written by Claude\n", words: Claude, kind: tool as maker}
- {file: ucharge/flow/sta.tcl, append: "\n# let's time it\n", words: "let's", kind: first person}
- {file: ucharge/flow/sta.tcl, append: "\nputs \"my count\"\n", words: my, kind: first person}
- {file: ucharge/signoff/contacts.rb, append: "\nx = 1  # checked by eye\n", words: by eye, kind: work of a person}
- {file: ucharge/signoff/contacts.rb, append: "\nputs \"done by #{x}, the author\"\n", words: author, kind: work of a person}
- {file: ucharge/signoff/xor.rb, append: "\nputs 'the cells we drew'\n", words: we, kind: first person}
- {file: Makefile, append: "\n# hand-tuned order\n", words: hand-tuned, kind: work of a person}
- {file: .ci/run, append: "\necho \"the maintainer ran it\"\n", words: maintainer, kind: work of a person}
- {file: spec.yaml, append: "\n# this gave me 3 ps more\n", words: me, kind: first person}
- {file: ucharge/rules/rules.yaml, append: "\n# Ours is the wider rule\n", words: Ours, kind: first person}
- {file: views/spice/eel_buf.spice, append: "\n* widths an LLM drafted\n", words: LLM, kind: tool as maker}
- {file: views/lib/ucharge__tt_025C_3v30.lib, append: "\n/* a hand-written Liberty table */\n", words: hand-written, kind: work of a person}
- {file: reports/energy.csv, append: "\nmine,1\n", words: mine, kind: first person}
