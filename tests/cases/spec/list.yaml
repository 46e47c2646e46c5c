- name: lpf3
- type: elliptic
