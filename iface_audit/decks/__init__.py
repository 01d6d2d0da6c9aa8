# Decks
