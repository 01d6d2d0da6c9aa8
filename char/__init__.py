# Characterisation
