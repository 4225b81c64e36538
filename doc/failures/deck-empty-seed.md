# Empty SIGNOFF_SEED stopped the deck helper

The first pull bench run (`signoff sim signoff/oshen_tick.toml pull --corner tt`) stopped before any simulation with "SIGNOFF_SEED must be a number, got ''". signoff sets the variable empty for a bench without mismatch samples, and benches/deck.py only fell back to its default when the variable was missing. An empty value now counts as unset.
