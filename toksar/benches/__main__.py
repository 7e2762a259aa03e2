"""Render the sign-off decks"""

import sys

from toksar.benches import decks

sys.exit(decks.main())
