# Renlo analysis package
